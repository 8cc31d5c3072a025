bypass switch drop at count 1 and open-switch leakage at count 3
.param freq=915e6
.param lmatch=72n
.param rloss={2*3.14159265*freq*lmatch/30}
.param level=-20
.param pin={1e-3*pwr(10, level/10)}
.param amp={sqrt(800*pin)/2}
.param vstart=0.45

.include $ROOT/design/rectifier_core.spice

* source and match
vsp sp 0 sin(0 {amp} {freq} 0 0 0)
vsn sn 0 sin(0 {amp} {freq} 0 0 180)
rsp sp ap 50
rsn sn an 50
lp ap bp {lmatch}
ln an bn {lmatch}
rlp bp rfp {rloss}
rln bn rfn {rloss}

* supplies
vddl vddl 0 {vdd}

* count 1 through kit cells
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clk_src clk_in 1k
xclkn clkn clk_in vddl 0 sg13g2_inv_1
xclkp clkp clkn vddl 0 sg13g2_inv_1
xiby2a by2_a clkn vddl 0 sg13g2_inv_1
xiby2b by2_b clkp vddl 0 sg13g2_inv_1
xiby3a by3_a clkn vddl 0 sg13g2_inv_1
xiby3b by3_b clkp vddl 0 sg13g2_inv_1
vhigh high_src 0 {vdd}
rhi high_src high_in 1k
xion2a on2_a high_in vddl 0 sg13g2_inv_1
xion2b on2_b high_in vddl 0 sg13g2_inv_1
xion3a on3_a high_in vddl 0 sg13g2_inv_1
xion3b on3_b high_in vddl 0 sg13g2_inv_1
vlow low_src 0 0
rlow low_src low_in 1k
xbufsh shunt low_in vddl 0 sg13g2_buf_1

* core and load
xcore rfp rfn vout n1 n2 shunt shunt on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b 0 rectifier_core
rload vout 0 100k
.ic v(n1)={vstart} v(n2)={vstart} v(vout)={vstart}
.ic v(xcore.xcs1_1.1)={vstart} v(xcore.xcs1_2.1)={vstart} v(xcore.xcs1_3.1)={vstart}
+ v(xcore.xcs1_4.1)={vstart} v(xcore.xcs1_5.1)={vstart} v(xcore.xcs2_1.1)={vstart}
+ v(xcore.xcs2_2.1)={vstart} v(xcore.xcs3_1.1)={vstart} v(xcore.xcs3_2.1)={vstart}

* stage 3 switches alone, held open at a count-3 operating point
* The count-1 phases serve reversed, so the running pair holds this stage active.
vtop3 top3 0 3.4
vbot3 bot3 0 2.25
vcasc3 casc3 0 1.1
xopen rf_idle rf_idle xa_open xb_open top3 bot3 casc3 shunt shunt by3_a by3_b on3_a on3_b 0 stage_switches
rrf rf_idle 0 50
xstage_open xa_open xb_open bot3 top3 0 ccdd_stage_high

.control
set num_threads=1
save v(vout) v(n1) v(n2) i(vtop3)
tran 20p 2u 0 20p uic
let drop2 = v(n2) - v(n1)
let drop3 = v(vout) - v(n2)
meas tran d2a avg drop2 from=1.5u to=2u
meas tran d3a avg drop3 from=1.5u to=2u
meas tran va avg v(vout) from=1.5u to=2u
meas tran ileak avg i(vtop3) from=1.5u to=2u
let leak3_na = -1e9*ileak
echo "leak3_na = $&leak3_na"
set low2 = "$&d2a"
set low3 = "$&d3a"
set lowv = "$&va"
alterparam level=-15
alterparam vstart=0.66
reset
save v(vout) v(n1) v(n2)
tran 20p 2u 0 20p uic
let drop2 = v(n2) - v(n1)
let drop3 = v(vout) - v(n2)
meas tran d2b avg drop2 from=1.5u to=2u
meas tran d3b avg drop3 from=1.5u to=2u
meas tran vb avg v(vout) from=1.5u to=2u
let d2a = $low2
let d3a = $low3
let drop2_mv = 1e3*abs(d2a)
if abs(d2b) > abs(d2a)
  let drop2_mv = 1e3*abs(d2b)
end
let drop3_mv = 1e3*abs(d3a)
if abs(d3b) > abs(d3a)
  let drop3_mv = 1e3*abs(d3b)
end
echo "vout_low_v = $lowv"
echo "vout_u1_v = $&vb"
echo "drop2_mv = $&drop2_mv"
echo "drop3_mv = $&drop3_mv"
.endc
.end
