divider step response and dc ratio at each threshold

vdd vdd 0 {vdd}
vref ref 0 {vref}

* up steps from 0.7 to 1.05 of the threshold, down steps from 1.5 to 0.95
vout1 drive1 0 dc 0.35 pwl(0 0.35 1u 0.35 1.005u 0.525)
rout1 drive1 out1 1k
vout2 drive2 0 dc 0.903 pwl(0 0.903 1u 0.903 1.005u 1.3545)
rout2 drive2 out2 1k
vout3 drive3 0 dc 2.345 pwl(0 2.345 1u 2.345 1.005u 3.5)
rout3 drive3 out3 1k
vout4 drive4 0 dc 0.75 pwl(0 0.75 1u 0.75 1.005u 0.475)
rout4 drive4 out4 1k
vout5 drive5 0 dc 1.515 pwl(0 1.515 1u 1.515 1.005u 0.9595)
rout5 drive5 out5 1k

* select levels through standard cells
vhi hi_src 0 dc {vdd}
rhi hi_src hi 10k
vlo lo_src 0 dc 0
rlo lo_src lo 10k
xbh sel_hi hi vdd 0 sg13g2_buf_1
xbl sel_lo lo vdd 0 sg13g2_buf_1

* one divider per threshold, each tap loaded by its comparator
xd1 out1 0 sel_hi sel_lo sel_lo sel_lo sel_lo up1 dn1 sense_divider
xd2 out2 0 sel_lo sel_hi sel_lo sel_hi sel_lo up2 dn2 sense_divider
xd3 out3 0 sel_lo sel_lo sel_hi sel_lo sel_hi up3 dn3 sense_divider
xd4 out4 0 sel_lo sel_hi sel_lo sel_hi sel_lo up4 dn4 sense_divider
xd5 out5 0 sel_lo sel_lo sel_hi sel_lo sel_hi up5 dn5 sense_divider
xb1 vdd 0 bias1 comparator_bias
xcu1 up1 ref bias1 vdd 0 cu1 comparator
xcd1 ref dn1 bias1 vdd 0 cd1 comparator
xb2 vdd 0 bias2 comparator_bias
xcu2 up2 ref bias2 vdd 0 cu2 comparator
xcd2 ref dn2 bias2 vdd 0 cd2 comparator
xb3 vdd 0 bias3 comparator_bias
xcu3 up3 ref bias3 vdd 0 cu3 comparator
xcd3 ref dn3 bias3 vdd 0 cd3 comparator
xb4 vdd 0 bias4 comparator_bias
xcu4 up4 ref bias4 vdd 0 cu4 comparator
xcd4 ref dn4 bias4 vdd 0 cd4 comparator
xb5 vdd 0 bias5 comparator_bias
xcu5 up5 ref bias5 vdd 0 cu5 comparator
xcd5 ref dn5 bias5 vdd 0 cd5 comparator

* the bias core also has a zero-current dc solution, so the operating point is pointed at the running one
.nodeset v(bias1)={vdd-0.45} v(xb1.bias_n)=0.25
.nodeset v(bias2)={vdd-0.45} v(xb2.bias_n)=0.25
.nodeset v(bias3)={vdd-0.45} v(xb3.bias_n)=0.25
.nodeset v(bias4)={vdd-0.45} v(xb4.bias_n)=0.25
.nodeset v(bias5)={vdd-0.45} v(xb5.bias_n)=0.25

.control
set num_threads=1
save out1 out2 out3 out4 out5 up1 up2 up3 dn4 dn5

* dc ratio 5% past each threshold, where the comparator is settled, and the settled tap after each step
* each sweep walks from the starting level in ten steps, which the solver needs at ss and -40 C
dc vout1 0.35 0.525 0.0175
let fin = v(up1)[10]
set fin_1 = "$&fin"
let err = 100*(v(up1)[10]/v(out1)[10]*0.5/0.3 - 1)
set err_u1 = "$&err"
dc vout2 0.903 1.3545 0.04515
let fin = v(up2)[10]
set fin_2 = "$&fin"
let err = 100*(v(up2)[10]/v(out2)[10]*1.29/0.3 - 1)
set err_u2 = "$&err"
dc vout3 2.345 3.5 0.1155
let fin = v(up3)[10]
set fin_3 = "$&fin"
let err = 100*(v(up3)[10]/v(out3)[10]*3.326/0.3 - 1)
set err_u3 = "$&err"
dc vout4 0.75 0.475 -0.0275
let fin = v(dn4)[10]
set fin_4 = "$&fin"
let err = 100*(v(dn4)[10]/v(out4)[10]*0.5/0.3 - 1)
set err_d2 = "$&err"
dc vout5 1.515 0.9595 -0.05555
let fin = v(dn5)[10]
set fin_5 = "$&fin"
let err = 100*(v(dn5)[10]/v(out5)[10]*1.01/0.3 - 1)
set err_d3 = "$&err"

* step response
tran 2n 10u
compose finals values $fin_1 $fin_2 $fin_3 $fin_4 $fin_5
let worst = 0
let k = 0
foreach tap up1 up2 up3 dn4 dn5
  let fin = finals[k]
  let window = time gt 1u
  let outside = (v($tap) gt fin*1.01) + (v($tap) lt fin*0.99)
  let lag = (vecmax(window*outside*time) - 1u)*1e6
  if lag gt worst
    let worst = lag
  end
  let k = k + 1
end

echo "lag_us = $&worst"
echo "err_u1_pct = $err_u1"
echo "err_u2_pct = $err_u2"
echo "err_u3_pct = $err_u3"
echo "err_d2_pct = $err_d2"
echo "err_d3_pct = $err_d3"
.endc
.end
