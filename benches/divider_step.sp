divider step response and dc ratio at each count
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vref ref 0 {vref}

* out of each count: up step at 1 us, down step at 10 us
vout1 drive1 0 dc 0.9 pwl(0 0.6 1u 0.6 1.005u 0.95)
rout1 drive1 out1 1k
vout2 drive2 0 dc 2.1 pwl(0 1.5 1u 1.5 1.005u 2.2 10u 2.2 10.005u 0.62)
rout2 drive2 out2 1k
vout3 drive3 0 dc 3.35 pwl(0 2.35 1u 2.35 1.005u 3.5 10u 3.5 10.005u 1.33)
rout3 drive3 out3 1k

* select levels through standard cells
vhi hi_src 0 dc {vdd}
rhi hi_src hi 10k
vlo lo_src 0 dc 0
rlo lo_src lo 10k
xbh sel_hi hi vdd 0 sg13g2_buf_1
xbl sel_lo lo vdd 0 sg13g2_buf_1

* one divider per count, each tap loaded by its comparator
xd1 out1 0 sel_hi sel_lo sel_lo sel_lo sel_lo up1 dn1 sense_divider
xd2 out2 0 sel_lo sel_hi sel_lo sel_hi sel_lo up2 dn2 sense_divider
xd3 out3 0 sel_lo sel_lo sel_hi sel_lo sel_hi up3 dn3 sense_divider
xcu1 up1 ref vdd 0 cu1 comparator
xcd1 ref dn1 vdd 0 cd1 comparator
xcu2 up2 ref vdd 0 cu2 comparator
xcd2 ref dn2 vdd 0 cd2 comparator
xcu3 up3 ref vdd 0 cu3 comparator
xcd3 ref dn3 vdd 0 cd3 comparator

.control
set num_threads=1
save out1 out2 out3 up1 up2 dn2 up3 dn3

* dc ratio at each threshold
op
let err = 100*(v(up1)/v(out1)*0.9/0.3 - 1)
set err_u1 = "$&err"
let err = 100*(v(up2)/v(out2)*2.1/0.3 - 1)
set err_u2 = "$&err"
let err = 100*(v(up3)/v(out3)*3.35/0.3 - 1)
set err_u3 = "$&err"
alter vout2 dc=0.65
alter vout3 dc=1.4
op
let err = 100*(v(dn2)/v(out2)*0.65/0.3 - 1)
set err_d2 = "$&err"
let err = 100*(v(dn3)/v(out3)*1.4/0.3 - 1)
set err_d3 = "$&err"

* settled taps after each step
alter vout1 dc=0.95
alter vout2 dc=2.2
alter vout3 dc=3.5
op
let fin = v(up1)
set fin_up1 = "$&fin"
let fin = v(up2)
set fin_up2 = "$&fin"
let fin = v(up3)
set fin_up3 = "$&fin"
alter vout2 dc=0.62
alter vout3 dc=1.33
op
let fin = v(dn2)
set fin_dn2 = "$&fin"
let fin = v(dn3)
set fin_dn3 = "$&fin"

* step response, each source back at its starting level
alter vout1 dc=0.6
alter vout2 dc=1.5
alter vout3 dc=2.35
tran 2n 19u
compose finals values $fin_up1 $fin_up2 $fin_up3 $fin_dn2 $fin_dn3
compose starts values 1u 1u 1u 10u 10u
let worst = 0
let k = 0
foreach tap up1 up2 up3 dn2 dn3
  let fin = finals[k]
  let tstep = starts[k]
  let window = (time gt tstep) * (time lt tstep + 8.9u)
  let outside = (v($tap) gt fin*1.01) + (v($tap) lt fin*0.99)
  let lag = (vecmax(window*outside*time) - tstep)*1e6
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
