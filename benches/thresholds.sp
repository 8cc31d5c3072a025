thresholds u1, u2, u3, d2 and d3 through the divider and comparators, one mismatch sample a run
.param ramp=80u span=0.07

vdd vdd 0 {vdd}
vref ref 0 {vref}

* select levels through kit cells
vhi hi_src 0 {vdd}
rhi hi_src hi 10k
vlo lo_src 0 0
rlo lo_src lo 10k
xbh sel_hi_n hi vdd 0 sg13g2_inv_1
xbl sel_lo_n lo vdd 0 sg13g2_inv_1
xih sel_hi sel_hi_n vdd 0 sg13g2_inv_1
xil sel_lo sel_lo_n vdd 0 sg13g2_inv_1

* each threshold on its own divider and comparator, ramped across it by 7% and back
* up thresholds are approached rising and down thresholds falling, as in the loop; the return gives the release
vu1 ru1 0 pwl(0 {0.5 * (1 - span)} {ramp} {0.5 * (1 + span)} {2 * ramp} {0.5 * (1 - span)})
vu2 ru2 0 pwl(0 {1.29 * (1 - span)} {ramp} {1.29 * (1 + span)} {2 * ramp} {1.29 * (1 - span)})
vu3 ru3 0 pwl(0 {3.35 * (1 - span)} {ramp} {3.35 * (1 + span)} {2 * ramp} {3.35 * (1 - span)})
vd2 rd2 0 pwl(0 {0.5 * (1 + span)} {ramp} {0.5 * (1 - span)} {2 * ramp} {0.5 * (1 + span)})
vd3 rd3 0 pwl(0 {1.01 * (1 + span)} {ramp} {1.01 * (1 - span)} {2 * ramp} {1.01 * (1 + span)})
rou1 ru1 out_u1 1k
rou2 ru2 out_u2 1k
rou3 ru3 out_u3 1k
rod2 rd2 out_d2 1k
rod3 rd3 out_d3 1k

* counts 1, 2, 3, 2, 3
xdu1 out_u1 0 sel_hi sel_lo sel_lo sel_lo sel_lo tap_u1 idle_u1 sense_divider
xdu2 out_u2 0 sel_lo sel_hi sel_lo sel_hi sel_lo tap_u2 idle_u2 sense_divider
xdu3 out_u3 0 sel_lo sel_lo sel_hi sel_lo sel_hi tap_u3 idle_u3 sense_divider
xdd2 out_d2 0 sel_lo sel_hi sel_lo sel_hi sel_lo idle_d2 tap_d2 sense_divider
xdd3 out_d3 0 sel_lo sel_lo sel_hi sel_lo sel_hi idle_d3 tap_d3 sense_divider

xbias vdd 0 bias comparator_bias
xcu1 tap_u1 ref bias vdd 0 up1 comparator
xcu2 tap_u2 ref bias vdd 0 up2 comparator
xcu3 tap_u3 ref bias vdd 0 up3 comparator
xcd2 ref tap_d2 bias vdd 0 dn2 comparator
xcd3 ref tap_d3 bias vdd 0 dn3 comparator

* idle taps loaded as in the harvester, outputs into one kit cell each
xiu1 idle_u1 ref bias vdd 0 nu1 comparator
xiu2 idle_u2 ref bias vdd 0 nu2 comparator
xiu3 idle_u3 ref bias vdd 0 nu3 comparator
xid2 ref idle_d2 bias vdd 0 nd2 comparator
xid3 ref idle_d3 bias vdd 0 nd3 comparator
xlu1 lu1 up1 vdd 0 sg13g2_inv_1
xlu2 lu2 up2 vdd 0 sg13g2_inv_1
xlu3 lu3 up3 vdd 0 sg13g2_inv_1
xld2 ld2 dn2 vdd 0 sg13g2_inv_1
xld3 ld3 dn3 vdd 0 sg13g2_inv_1

* half the rail, for the output crossings
rhalf1 vdd half 100k
rhalf2 half 0 100k

.control
set num_threads=1
save vdd half out_u1 out_u2 out_u3 out_d2 out_d3 up1 up2 up3 dn2 dn3
tran 20n 160u
meas tran u1_v find v(out_u1) when v(up1)=v(half) rise=1
meas tran u2_v find v(out_u2) when v(up2)=v(half) rise=1
meas tran u3_v find v(out_u3) when v(up3)=v(half) rise=1
meas tran d2_v find v(out_d2) when v(dn2)=v(half) rise=1
meas tran d3_v find v(out_d3) when v(dn3)=v(half) rise=1
meas tran u1_release_v find v(out_u1) when v(up1)=v(half) fall=1
meas tran u2_release_v find v(out_u2) when v(up2)=v(half) fall=1
meas tran u3_release_v find v(out_u3) when v(up3)=v(half) fall=1
meas tran d2_release_v find v(out_d2) when v(dn2)=v(half) fall=1
meas tran d3_release_v find v(out_d3) when v(dn3)=v(half) fall=1
.endc
.end
