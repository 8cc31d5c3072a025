rectifier core input admittance at each stage count
.param stages=1
.param freq=915e6
.param amp=0.35
.param vhold=1.0
.param tstep={1/(100*freq)}

.include $ROOT/design/rectifier_core.spice

* drive near the -13 dBm swing
vsp sp 0 sin(0 {amp} {freq} 0 0 0)
vsn sn 0 sin(0 {amp} {freq} 0 0 180)
rsp sp ap 1
rsn sn an 1
vip ap rfp 0
vin an rfn 0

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
vsh sh_src 0 0
rsh sh_src sh_in 1k
xbufsh shunt sh_in vddl 0 sg13g2_buf_1

* core and load
xcore rfp rfn vout n1 n2 shunt shunt on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b 0 rectifier_core
rload vout 0 100k

.param v1={stages == 1 ? vhold : vhold/stages}
.param v2={stages == 3 ? 2*vhold/3 : vhold}
.ic v(n1)={v1} v(n2)={v2} v(vout)={vhold}
.ic v(xcore.xcs1_1.1)={v1} v(xcore.xcs1_2.1)={v1} v(xcore.xcs1_3.1)={v1} v(xcore.xcs1_4.1)={v1}
+ v(xcore.xcs1_5.1)={v1} v(xcore.xcs2_1.1)={v2} v(xcore.xcs2_2.1)={v2} v(xcore.xcs3_1.1)={vhold}
+ v(xcore.xcs3_2.1)={vhold}

.control
set num_threads=1
save v(rfp) v(rfn) i(vip) i(vin)
let w = 2*3.14159265*915e6
foreach n 1 2 3
  alterparam stages=$n
  reset
  tran 10.929p 300n 0 10.929p uic
  linearize v(rfp) v(rfn) i(vip) i(vin)
  let npts = length(time)
  let first = npts - 1 - 100*100
  let last = npts - 2
  let t = time[first,last]
  let vd = v(rfp)[first,last] - v(rfn)[first,last]
  let id = (i(vip)[first,last] - i(vin)[first,last])/2
  let c = cos(w*t)
  let s = sin(w*t)
  let vre = 2*mean(vd*c)
  let vim = 2*mean(vd*s)
  let ire = 2*mean(id*c)
  let iim = 2*mean(id*s)
  let mag = vre*vre + vim*vim
  let g = (ire*vre + iim*vim)/mag
  let b = (ire*vim - iim*vre)/mag
  let cin = 1e12*b/w
  let rin = 1e-3/g
  echo "cin{$n}_pf = $&cin"
  echo "rin{$n}_kohm = $&rin"
  destroy all
end
.endc
.end
