divider device voltages over the output range at each count

vdd vdd 0 {vdd}
vref ref 0 {vref}

* output swept from 0 to 3.5 V
vout drive 0 dc 0

* select levels through standard cells
vhi hi_src 0 dc {vdd}
rhi hi_src hi_in 10k
vlo lo_src 0 dc 0
rlo lo_src lo_in 10k
xbh hi hi_in vdd 0 sg13g2_buf_1
xbl lo lo_in vdd 0 sg13g2_buf_1

* count 1
rout_count1 drive out_count1 1k
xcount1 out_count1 0 hi lo lo lo lo up_count1 dn_count1 sense_divider
xbias_count1 vdd 0 bias_count1 comparator_bias
xcu_count1 up_count1 ref bias_count1 vdd 0 cu_count1 comparator
xcd_count1 ref dn_count1 bias_count1 vdd 0 cd_count1 comparator

* count 2
rout_count2 drive out_count2 1k
xcount2 out_count2 0 lo hi lo hi lo up_count2 dn_count2 sense_divider
xbias_count2 vdd 0 bias_count2 comparator_bias
xcu_count2 up_count2 ref bias_count2 vdd 0 cu_count2 comparator
xcd_count2 ref dn_count2 bias_count2 vdd 0 cd_count2 comparator

* count 3
rout_count3 drive out_count3 1k
xcount3 out_count3 0 lo lo hi lo hi up_count3 dn_count3 sense_divider
xbias_count3 vdd 0 bias_count3 comparator_bias
xcu_count3 up_count3 ref bias_count3 vdd 0 cu_count3 comparator
xcd_count3 ref dn_count3 bias_count3 vdd 0 cd_count3 comparator

* the bias core also has a zero-current dc solution, so the operating point is pointed at the running one
.nodeset v(bias_count1)={vdd-0.45} v(xbias_count1.bias_n)=0.25
.nodeset v(bias_count2)={vdd-0.45} v(xbias_count2.bias_n)=0.25
.nodeset v(bias_count3)={vdd-0.45} v(xbias_count3.bias_n)=0.25

.control
set num_threads=1
dc vout 0 3.5 0.02
* count 1
let thin_count1 = 0
let thick_count1 = 0
let thin_count1 = max(thin_count1, vecmax(abs(v(lo)-v(xcount1.any))))
let thin_count1 = max(thin_count1, vecmax(abs(v(hi))))
let thin_count1 = max(thin_count1, vecmax(abs(v(hi)-v(xcount1.any))))
let thin_count1 = max(thin_count1, vecmax(abs(v(xcount1.any))))
let thin_count1 = max(thin_count1, vecmax(abs(v(xcount1.any)-v(xcount1.rail))))
let thin_count1 = max(thin_count1, vecmax(abs(v(xcount1.rail)-v(hi))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.gate_u1)-v(xcount1.u1_low))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.gate_u1)-v(xcount1.u1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.u1)-v(xcount1.u1_low))))
let thick_count1 = max(thick_count1, vecmax(abs(v(hi)-v(up_count1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(hi)-v(xcount1.u1_low))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.u1_low)-v(up_count1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(lo)-v(up_count1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(lo)-v(xcount1.u2))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.u2)-v(up_count1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(lo)-v(xcount1.u3))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.u3)-v(up_count1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(up_count1))))
let thin_count1 = max(thin_count1, vecmax(abs(v(xcount1.any)-v(xcount1.gate_u1))))
let thin_count1 = max(thin_count1, vecmax(abs(v(xcount1.gate_u1)-v(hi))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.any)-v(xcount1.gate_u1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.any)-v(up_count1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(up_count1)-v(xcount1.gate_u1))))
let thin_count1 = max(thin_count1, vecmax(abs(v(hi)-v(xcount1.u1_low))))
let thin_count1 = max(thin_count1, vecmax(abs(v(xcount1.u1_low)-v(xcount1.rail))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.gate_d2)-v(xcount1.d2_low))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.gate_d2)-v(xcount1.d2))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.d2)-v(xcount1.d2_low))))
let thick_count1 = max(thick_count1, vecmax(abs(v(lo)-v(dn_count1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(lo)-v(xcount1.d2_low))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.d2_low)-v(dn_count1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(lo)-v(xcount1.u2))))
let thick_count1 = max(thick_count1, vecmax(abs(v(xcount1.u2)-v(dn_count1))))
let thick_count1 = max(thick_count1, vecmax(abs(v(hi)-v(dn_count1))))
let thin_count1 = max(thin_count1, vecmax(abs(v(dn_count1)-v(lo))))
let thin_count1 = max(thin_count1, vecmax(abs(v(dn_count1)-v(xcount1.gate_d2))))
let thin_count1 = max(thin_count1, vecmax(abs(v(xcount1.gate_d2)-v(lo))))
let thick_count1 = max(thick_count1, vecmax(abs(v(hi)-v(xcount1.gate_d2))))
let thick_count1 = max(thick_count1, vecmax(abs(v(up_count1)-v(xcount1.gate_d2))))
let thick_count1 = max(thick_count1, vecmax(abs(v(lo)-v(xcount1.gate_d2))))
let thick_count1 = max(thick_count1, vecmax(abs(v(dn_count1)-v(xcount1.gate_d2))))
let thin_count1 = max(thin_count1, vecmax(abs(v(lo)-v(xcount1.rail))))
let thin_count1 = max(thin_count1, vecmax(abs(v(lo)-v(xcount1.d2_low))))
let thin_count1 = max(thin_count1, vecmax(abs(v(xcount1.d2_low)-v(xcount1.rail))))

* count 2
let thin_count2 = 0
let thick_count2 = 0
let thin_count2 = max(thin_count2, vecmax(abs(v(lo)-v(hi))))
let thin_count2 = max(thin_count2, vecmax(abs(v(lo)-v(xcount2.any))))
let thin_count2 = max(thin_count2, vecmax(abs(v(xcount2.any)-v(hi))))
let thin_count2 = max(thin_count2, vecmax(abs(v(lo))))
let thin_count2 = max(thin_count2, vecmax(abs(v(xcount2.any))))
let thin_count2 = max(thin_count2, vecmax(abs(v(xcount2.any)-v(xcount2.rail))))
let thin_count2 = max(thin_count2, vecmax(abs(v(xcount2.rail)-v(lo))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.gate_u1)-v(xcount2.u1_low))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.gate_u1)-v(xcount2.u1))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.u1)-v(xcount2.u1_low))))
let thick_count2 = max(thick_count2, vecmax(abs(v(lo)-v(up_count2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(lo)-v(xcount2.u1_low))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.u1_low)-v(up_count2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(hi)-v(up_count2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(hi)-v(xcount2.u2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.u2)-v(up_count2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(lo)-v(xcount2.u3))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.u3)-v(up_count2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(up_count2))))
let thin_count2 = max(thin_count2, vecmax(abs(v(xcount2.any)-v(xcount2.gate_u1))))
let thin_count2 = max(thin_count2, vecmax(abs(v(xcount2.gate_u1)-v(lo))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.any)-v(xcount2.gate_u1))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.any)-v(up_count2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(up_count2)-v(xcount2.gate_u1))))
let thin_count2 = max(thin_count2, vecmax(abs(v(lo)-v(xcount2.u1_low))))
let thin_count2 = max(thin_count2, vecmax(abs(v(xcount2.u1_low)-v(xcount2.rail))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.gate_d2)-v(xcount2.d2_low))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.gate_d2)-v(xcount2.d2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.d2)-v(xcount2.d2_low))))
let thick_count2 = max(thick_count2, vecmax(abs(v(hi)-v(dn_count2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(hi)-v(xcount2.d2_low))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.d2_low)-v(dn_count2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(lo)-v(dn_count2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(lo)-v(xcount2.u2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(xcount2.u2)-v(dn_count2))))
let thin_count2 = max(thin_count2, vecmax(abs(v(dn_count2)-v(hi))))
let thin_count2 = max(thin_count2, vecmax(abs(v(dn_count2)-v(xcount2.gate_d2))))
let thin_count2 = max(thin_count2, vecmax(abs(v(xcount2.gate_d2)-v(hi))))
let thick_count2 = max(thick_count2, vecmax(abs(v(lo)-v(xcount2.gate_d2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(up_count2)-v(xcount2.gate_d2))))
let thick_count2 = max(thick_count2, vecmax(abs(v(dn_count2)-v(xcount2.gate_d2))))
let thin_count2 = max(thin_count2, vecmax(abs(v(hi)-v(xcount2.rail))))
let thin_count2 = max(thin_count2, vecmax(abs(v(hi)-v(xcount2.d2_low))))
let thin_count2 = max(thin_count2, vecmax(abs(v(xcount2.d2_low)-v(xcount2.rail))))

* count 3
let thin_count3 = 0
let thick_count3 = 0
let thin_count3 = max(thin_count3, vecmax(abs(v(hi)-v(lo))))
let thin_count3 = max(thin_count3, vecmax(abs(v(hi)-v(xcount3.any))))
let thin_count3 = max(thin_count3, vecmax(abs(v(xcount3.any)-v(lo))))
let thin_count3 = max(thin_count3, vecmax(abs(v(lo))))
let thin_count3 = max(thin_count3, vecmax(abs(v(xcount3.any))))
let thin_count3 = max(thin_count3, vecmax(abs(v(xcount3.any)-v(xcount3.rail))))
let thin_count3 = max(thin_count3, vecmax(abs(v(xcount3.rail)-v(lo))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.gate_u1)-v(xcount3.u1_low))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.gate_u1)-v(xcount3.u1))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.u1)-v(xcount3.u1_low))))
let thick_count3 = max(thick_count3, vecmax(abs(v(lo)-v(up_count3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(lo)-v(xcount3.u1_low))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.u1_low)-v(up_count3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(lo)-v(xcount3.u2))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.u2)-v(up_count3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(hi)-v(up_count3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(hi)-v(xcount3.u3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.u3)-v(up_count3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(up_count3))))
let thin_count3 = max(thin_count3, vecmax(abs(v(xcount3.any)-v(xcount3.gate_u1))))
let thin_count3 = max(thin_count3, vecmax(abs(v(xcount3.gate_u1)-v(lo))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.any)-v(xcount3.gate_u1))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.any)-v(up_count3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(up_count3)-v(xcount3.gate_u1))))
let thin_count3 = max(thin_count3, vecmax(abs(v(lo)-v(xcount3.u1_low))))
let thin_count3 = max(thin_count3, vecmax(abs(v(xcount3.u1_low)-v(xcount3.rail))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.gate_d2)-v(xcount3.d2_low))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.gate_d2)-v(xcount3.d2))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.d2)-v(xcount3.d2_low))))
let thick_count3 = max(thick_count3, vecmax(abs(v(lo)-v(dn_count3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(lo)-v(xcount3.d2_low))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.d2_low)-v(dn_count3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(hi)-v(dn_count3))))
let thick_count3 = max(thick_count3, vecmax(abs(v(hi)-v(xcount3.u2))))
let thick_count3 = max(thick_count3, vecmax(abs(v(xcount3.u2)-v(dn_count3))))
let thin_count3 = max(thin_count3, vecmax(abs(v(dn_count3)-v(lo))))
let thin_count3 = max(thin_count3, vecmax(abs(v(dn_count3)-v(xcount3.gate_d2))))
let thin_count3 = max(thin_count3, vecmax(abs(v(xcount3.gate_d2)-v(lo))))
let thick_count3 = max(thick_count3, vecmax(abs(v(lo)-v(xcount3.gate_d2))))
let thick_count3 = max(thick_count3, vecmax(abs(v(up_count3)-v(xcount3.gate_d2))))
let thick_count3 = max(thick_count3, vecmax(abs(v(hi)-v(xcount3.gate_d2))))
let thick_count3 = max(thick_count3, vecmax(abs(v(dn_count3)-v(xcount3.gate_d2))))
let thin_count3 = max(thin_count3, vecmax(abs(v(lo)-v(xcount3.d2_low))))
let thin_count3 = max(thin_count3, vecmax(abs(v(xcount3.d2_low)-v(xcount3.rail))))


echo "thin_count1_v = $&thin_count1"
echo "thick_count1_v = $&thick_count1"
echo "thin_count2_v = $&thin_count2"
echo "thick_count2_v = $&thick_count2"
echo "thin_count3_v = $&thin_count3"
echo "thick_count3_v = $&thick_count3"
.endc
.end
