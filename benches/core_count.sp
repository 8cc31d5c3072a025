rectifier core at a fixed stage count
.param count=2
.param pin_dbm=-13
.param stages={count}
.param level={pin_dbm}
.param pin={1e-3*pwr(10, level/10)}
.param amp={sqrt(800*pin)/2}
.param freq=915e6
.param lmatch=87n
.param rloss={2*3.14159265*freq*lmatch/30}
.param vguess={sqrt(pin*0.3*1e5)}
.param vtrip=10
.csparam pin={pin}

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
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}

* logic inputs through kit cells
von2 on2_src 0 {stages >= 2 ? vdd : 0}
von3 on3_src 0 {stages >= 3 ? vdd : 0}
ron2 on2_src on2_in 1k
ron3 on3_src on3_in 1k
xbuf2 on2 on2_in vddl 0 sg13g2_buf_1
xbuf3 on3 on3_in vddl 0 sg13g2_buf_1
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clk_src clk_in 1k
xbufclk clk clk_in vddl 0 sg13g2_buf_1

* shunt from a divider into a kit cell, tripping near vtrip
rtop vout tap {10meg*(1-0.55/vtrip)}
rbot tap 0 {10meg*0.55/vtrip}
xbufsh shunt tap vddl 0 sg13g2_buf_1

* core and load
xcore rfp rfn vout n1 n2 shunt on2 on3 clk vddc 0 rectifier_core
rload vout 0 100k

.param v1={stages == 1 ? vguess : vguess/stages}
.param v2={stages == 3 ? 2*vguess/3 : vguess}

* precharge, the inner plates of the storage capacitors included
.ic v(n1)={v1} v(n2)={v2} v(vout)={vguess}
.ic v(xcore.xcs1.1)={v1} v(xcore.xcs2.1)={v2} v(xcore.xcs3.1)={vguess}

.control
set num_threads=1
save v(vout) v(n1) v(n2) i(vddc)
tran 20p 3u 0 20p uic
meas tran vout_v avg v(vout) from=2.8u to=3u
meas tran idd avg i(vddc) from=2.8u to=3u
meas tran vstart avg v(vout) from=2.6u to=2.8u
let vsqv = v(vout)*v(vout)
meas tran vsq avg vsqv from=2.8u to=3u
let pce_pct = 100*vsq/1e5/pin
let idd_ua = -1e6*idd
let drift_mv = 1e3*(vout_v - vstart)
echo "vout_v = $&vout_v"
echo "pce_pct = $&pce_pct"
echo "idd_ua = $&idd_ua"
echo "drift_mv = $&drift_mv"
.endc
.end
