divider device voltages with the rail at 0 V and the output swept to 3.5 V

vref ref 0 {vref}
* the control rail held at 0 V
.param rail_share=0
vdead dead 0 {rail_share*vdd}

* output swept from 0 to 3.5 V
vout drive 0 dc 0

* selects from unpowered standard cells
vlo lo_src 0 dc 0
rlo lo_src lo_in 10k
xbo off lo_in dead 0 sg13g2_buf_1

* rail at 0 V
rout_down drive out_down 1k
xdown out_down 0 off off off off off up_down dn_down sense_divider
xbias_down dead 0 bias_down comparator_bias
xcu_down up_down ref bias_down dead 0 cu_down comparator
xcd_down ref dn_down bias_down dead 0 cd_down comparator

* with every device off, the internal nodes rest on leakage alone, so each gets 1 Tohm to ground for the dc solver
.option rshunt=1e12

.control
set num_threads=1
dc vout 0 3.5 0.02
let thin_down = 0
let thick_down = 0
let thin_down = max(thin_down, vecmax(abs(v(off)-v(xdown.any))))
let thin_down = max(thin_down, vecmax(abs(v(off))))
let thin_down = max(thin_down, vecmax(abs(v(xdown.any))))
let thin_down = max(thin_down, vecmax(abs(v(xdown.any)-v(xdown.rail))))
let thin_down = max(thin_down, vecmax(abs(v(xdown.rail)-v(off))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.gate_u1)-v(xdown.u1_low))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.gate_u1)-v(xdown.u1))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.u1)-v(xdown.u1_low))))
let thick_down = max(thick_down, vecmax(abs(v(off)-v(up_down))))
let thick_down = max(thick_down, vecmax(abs(v(off)-v(xdown.u1_low))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.u1_low)-v(up_down))))
let thick_down = max(thick_down, vecmax(abs(v(off)-v(xdown.u2))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.u2)-v(up_down))))
let thick_down = max(thick_down, vecmax(abs(v(off)-v(xdown.u3))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.u3)-v(up_down))))
let thick_down = max(thick_down, vecmax(abs(v(up_down))))
let thin_down = max(thin_down, vecmax(abs(v(xdown.any)-v(xdown.gate_u1))))
let thin_down = max(thin_down, vecmax(abs(v(xdown.gate_u1)-v(off))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.any)-v(xdown.gate_u1))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.any)-v(up_down))))
let thick_down = max(thick_down, vecmax(abs(v(up_down)-v(xdown.gate_u1))))
let thin_down = max(thin_down, vecmax(abs(v(off)-v(xdown.u1_low))))
let thin_down = max(thin_down, vecmax(abs(v(xdown.u1_low)-v(xdown.rail))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.gate_d2)-v(xdown.d2_low))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.gate_d2)-v(xdown.d2))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.d2)-v(xdown.d2_low))))
let thick_down = max(thick_down, vecmax(abs(v(off)-v(dn_down))))
let thick_down = max(thick_down, vecmax(abs(v(off)-v(xdown.d2_low))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.d2_low)-v(dn_down))))
let thick_down = max(thick_down, vecmax(abs(v(off)-v(xdown.u2))))
let thick_down = max(thick_down, vecmax(abs(v(xdown.u2)-v(dn_down))))
let thin_down = max(thin_down, vecmax(abs(v(dn_down)-v(off))))
let thin_down = max(thin_down, vecmax(abs(v(dn_down)-v(xdown.gate_d2))))
let thin_down = max(thin_down, vecmax(abs(v(xdown.gate_d2)-v(off))))
let thick_down = max(thick_down, vecmax(abs(v(off)-v(xdown.gate_d2))))
let thick_down = max(thick_down, vecmax(abs(v(up_down)-v(xdown.gate_d2))))
let thick_down = max(thick_down, vecmax(abs(v(dn_down)-v(xdown.gate_d2))))
let thin_down = max(thin_down, vecmax(abs(v(off)-v(xdown.d2_low))))
let thin_down = max(thin_down, vecmax(abs(v(xdown.d2_low)-v(xdown.rail))))

echo "thin_down_v = $&thin_down"
echo "thick_down_v = $&thick_down"
.endc
.end
