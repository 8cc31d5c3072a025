loss budget of the match and rectifier core at a fixed stage count
.param count=3
.param pin_dbm=-8

* start near the settled state, so the output moves less than 0.2% over the last time constant
.param n1_start=0.89
.param n2_start=1.66
.param vout_start=2.40
.param stages={count}
.param level={pin_dbm}
.param pin={1e-3*pwr(10, level/10)}
.param amp={sqrt(800*pin)/2}
.param freq=915e6
.param lmatch=72n
.param rloss={2*3.14159265*freq*lmatch/30}
.param vtrip=10
.csparam pin={pin}
.csparam rloss={rloss}
.csparam stages={stages}

* output time constant with the load and the storage capacitors in series (100, 35, 35 pF)
.param cseries={stages == 1 ? 100p : stages == 2 ? 1/(1/100p + 1/35p) : 1/(1/100p + 2/35p)}
.param tau={1e5*cseries}
.csparam tau={tau}

.include $ROOT/design/rectifier_core.spice

* source and match as in the fixture, currents sensed at the core pins
vsp sp 0 sin(0 {amp} {freq} 0 0 0)
vsn sn 0 sin(0 {amp} {freq} 0 0 180)
rsp sp ap 50
rsn sn an 50
lp ap bp {lmatch}
ln an bn {lmatch}
rlp bp cp {rloss}
rln bn cn {rloss}
vip cp rfp 0
vin cn rfn 0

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

* shunt held off through its divider and kit cell
rtop vout tap {10meg*(1-0.55/vtrip)}
rbot tap 0 {10meg*0.55/vtrip}
xbufsh shunt tap vddl 0 sg13g2_buf_1

* core and load
xcore rfp rfn vout n1 n2 shunt shunt on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b 0 rectifier_core
rload vout 0 100k

* precharge, the inner plates of the storage capacitors included
.ic v(n1)={n1_start} v(n2)={n2_start} v(vout)={vout_start}
.ic v(xcore.xcs1_1.1)={n1_start} v(xcore.xcs1_2.1)={n1_start} v(xcore.xcs1_3.1)={n1_start}
+ v(xcore.xcs1_4.1)={n1_start} v(xcore.xcs1_5.1)={n1_start} v(xcore.xcs2_1.1)={n2_start}
+ v(xcore.xcs2_2.1)={n2_start} v(xcore.xcs3_1.1)={vout_start} v(xcore.xcs3_2.1)={vout_start}

* coupling capacitors at the middle of their stage
.ic v(xcore.xa1)={n1_start/2} v(xcore.xb1)={n1_start/2}
.ic v(xcore.xa2)={(n1_start + n2_start)/2} v(xcore.xb2)={(n1_start + n2_start)/2}
.ic v(xcore.xswitch2.pa)={(n1_start + n2_start)/2} v(xcore.xswitch2.pb)={(n1_start + n2_start)/2}
.ic v(xcore.xa3)={(n2_start + vout_start)/2} v(xcore.xb3)={(n2_start + vout_start)/2}
.ic v(xcore.xswitch3.pa)={(n2_start + vout_start)/2} v(xcore.xswitch3.pb)={(n2_start + vout_start)/2}

* switch gates as their drivers hold them
.ic v(xcore.xswitch2.gate_n)={n1_start + (stages >= 2 ? vdd : 0)}
.ic v(xcore.xswitch2.gate_p)={n2_start - (stages >= 2 ? vdd : 0)}
.ic v(xcore.xswitch2.bypass_gate)={n1_start + (stages >= 2 ? 0 : vdd)}
.ic v(xcore.xswitch3.gate_n)={n2_start + (stages >= 3 ? vdd : 0)}
.ic v(xcore.xswitch3.gate_p)={vout_start - (stages >= 3 ? vdd : 0)}
.ic v(xcore.xswitch3.bypass_gate)={n2_start + (stages >= 3 ? 0 : vdd)}

* shunt level shifters off
.ic v(xcore.xswitch2.mirror)={n2_start} v(xcore.xswitch2.shunt_gate)={n1_start}
.ic v(xcore.xswitch2.sink_mid)={n1_start} v(xcore.xswitch2.sink_low)={n1_start}
.ic v(xcore.xswitch3.mirror)={vout_start} v(xcore.xswitch3.shunt_gate)={n2_start}
.ic v(xcore.xswitch3.sink_mid)={n2_start} v(xcore.xswitch3.sink_low)={n1_start}

.control
set num_threads=1
save v(vout) v(n1) v(n2) v(ap) v(an) v(rfp) v(rfn) i(vip) i(vin)

* 1.5 us for the sag that every start shows and recovers from within about 1.3 us, then one
* time constant to judge the drift over, which holds the microsecond of averages
let run = tau + 1.5u
if run lt 2.5u
  let run = 2.5u
end
set runtime = "$&run"
tran 20p $runtime 0 20p uic

let tend = time[length(time) - 1]
let tfrom = tend - 1u
let tlast = tend - 50n
let tback = tend - tau
let tback0 = tback - 50n
meas tran vout_v avg v(vout) from=$&tfrom to=$&tend
meas tran n1_v avg v(n1) from=$&tfrom to=$&tend
meas tran n2_v avg v(n2) from=$&tfrom to=$&tend
meas tran vend avg v(vout) from=$&tlast to=$&tend
meas tran vback avg v(vout) from=$&tback0 to=$&tback

* start for a rerun, each node extrapolated from three points 0.6 us apart
let tmid = tend - 0.6u
let tmid0 = tmid - 50n
let tearly = tend - 1.2u
let tearly0 = tearly - 50n
foreach node n1 n2 vout
  meas tran late_$node avg v($node) from=$&tlast to=$&tend
  meas tran middle_$node avg v($node) from=$&tmid0 to=$&tmid
  meas tran early_$node avg v($node) from=$&tearly0 to=$&tearly
  let step2 = late_$node - middle_$node
  let step1 = middle_$node - early_$node
  let settled = late_$node + step2
  if (step1*step2 gt 0) and (abs(step2) lt 0.95*abs(step1))
    let settled = late_$node + step2*step2/(step1 - step2)
  end
  echo "next_$node = $&settled"
end

* powers into the match, in the inductors and at the core pins
let pmatch = v(ap)*i(vip) + v(an)*i(vin)
let pcoil = rloss*(i(vip)*i(vip) + i(vin)*i(vin))
let pcore = v(rfp)*i(vip) + v(rfn)*i(vin)
let pload = v(vout)*v(vout)/1e5
meas tran pmatch_w avg pmatch from=$&tfrom to=$&tend
meas tran pcoil_w avg pcoil from=$&tfrom to=$&tend
meas tran pcore_w avg pcore from=$&tfrom to=$&tend
meas tran pload_w avg pload from=$&tfrom to=$&tend

* fundamental of the differential voltage and current over 915 periods
let w = 2*3.14159265*915e6
let vd = v(rfp) - v(rfn)
let id = (i(vip) - i(vin))/2
let vdc = vd*cos(w*time)
let vds = vd*sin(w*time)
let idc = id*cos(w*time)
let ids = id*sin(w*time)
meas tran vre avg vdc from=$&tfrom to=$&tend
meas tran vim avg vds from=$&tfrom to=$&tend
meas tran ire avg idc from=$&tfrom to=$&tend
meas tran iim avg ids from=$&tfrom to=$&tend
let mag = vre*vre + vim*vim
let g = (ire*vre + iim*vim)/mag
let b = (ire*vim - iim*vre)/mag

let reflected_pct = 100*(pin - pmatch_w)/pin
let inductor_pct = 100*pcoil_w/pin
let core_pct = 100*pcore_w/pin
let rectifier_pct = 100*(pcore_w - pload_w)/pin
let pce_pct = 100*pload_w/pin
let drift_pct = 100*(vend - vback)/vend
let vpeak_side = sqrt(mag)
let rin_kohm = 1e-3/g
let cin_pf = 1e12*b/w
echo "vout_v = $&vout_v"
echo "drift_pct = $&drift_pct"
echo "n1_v = $&n1_v"
echo "n2_v = $&n2_v"
echo "reflected_pct = $&reflected_pct"
echo "inductor_pct = $&inductor_pct"
echo "core_pct = $&core_pct"
echo "rectifier_pct = $&rectifier_pct"
echo "pce_pct = $&pce_pct"
echo "vpeak_side = $&vpeak_side"
echo "rin_kohm = $&rin_kohm"
echo "cin_pf = $&cin_pf"
.endc
.end
