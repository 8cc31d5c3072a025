switch stress: core devices at a fixed count with the shunt holding the output
.param count=3
.param pin_dbm=-3
.param vlimit=3.35
.param stages={count}
.param level={pin_dbm}
.param pin={1e-3*pwr(10, level/10)}
.param amp={sqrt(800*pin)/2}
.param freq=915e6
.param lmatch=72n
.param rloss={2*3.14159265*freq*lmatch/30}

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

* pump phases through kit cells
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clk_src clk_in 1k
xclkn clkn clk_in vddl 0 sg13g2_inv_1
xclkp clkp clkn vddl 0 sg13g2_inv_1
von2 en_on2_src 0 {stages >= 2 ? vdd : 0}
vby2 en_by2_src 0 {stages >= 2 ? 0 : vdd}
von3 en_on3_src 0 {stages >= 3 ? vdd : 0}
vby3 en_by3_src 0 {stages >= 3 ? 0 : vdd}
ron2 en_on2_src en_on2 1k
rby2 en_by2_src en_by2 1k
ron3 en_on3_src en_on3 1k
rby3 en_by3_src en_by3 1k
xnon2a non2a en_on2 clkp vddl 0 sg13g2_nand2_1
xnon2b non2b en_on2 clkn vddl 0 sg13g2_nand2_1
xnby2a nby2a en_by2 clkp vddl 0 sg13g2_nand2_1
xnby2b nby2b en_by2 clkn vddl 0 sg13g2_nand2_1
xnon3a non3a en_on3 clkp vddl 0 sg13g2_nand2_1
xnon3b non3b en_on3 clkn vddl 0 sg13g2_nand2_1
xnby3a nby3a en_by3 clkp vddl 0 sg13g2_nand2_1
xnby3b nby3b en_by3 clkn vddl 0 sg13g2_nand2_1
xion2a on2_a non2a vddl 0 sg13g2_inv_1
xion2b on2_b non2b vddl 0 sg13g2_inv_1
xiby2a by2_a nby2a vddl 0 sg13g2_inv_1
xiby2b by2_b nby2b vddl 0 sg13g2_inv_1
xion3a on3_a non3a vddl 0 sg13g2_inv_1
xion3b on3_b non3b vddl 0 sg13g2_inv_1
xiby3a by3_a nby3a vddl 0 sg13g2_inv_1
xiby3b by3_b nby3b vddl 0 sg13g2_inv_1

* shunt from a divider into a kit cell, tripping near vlimit
rtop vout tap {10meg*(1-0.5*vdd/vlimit)}
rbot tap 0 {10meg*0.5*vdd/vlimit}
xbufsh shunt tap vddl 0 sg13g2_buf_1

* core and load
xcore rfp rfn vout n1 n2 shunt shunt on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b 0 rectifier_core
rload vout 0 100k

.param v1={vlimit/stages}
.param v2={stages == 3 ? 2*vlimit/3 : vlimit}
.ic v(n1)={v1} v(n2)={v2} v(vout)={vlimit}
.ic v(xcore.xcs1_1.1)={v1} v(xcore.xcs1_2.1)={v1} v(xcore.xcs1_3.1)={v1} v(xcore.xcs1_4.1)={v1}
+ v(xcore.xcs1_5.1)={v1} v(xcore.xcs2_1.1)={v2} v(xcore.xcs2_2.1)={v2} v(xcore.xcs3_1.1)={vlimit}
+ v(xcore.xcs3_2.1)={vlimit}

.control
set num_threads=1
set vmax = 0
set junction = 0
set forward = 0
set vmax_at = none
set junction_at = none
set forward_at = none
tran 20p 1.5u 0.5u 20p uic
.endc

* probes written by make probes
.include $ROOT/build/probes/switch_stress.spice

.control
meas tran vout_v avg v(vout) from=1.3u to=1.5u
echo "stress worst at $vmax_at"
echo "junction worst at $junction_at"
echo "forward bias worst at $forward_at"
echo "vout_v = $&vout_v"
echo "vmax_v = $vmax"
echo "junction_v = $junction"
echo "forward_v = $forward"
.endc
.end
