.subckt rectifier_core rfp rfn vout n1 n2 shunt on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b vss

* match trim
* 0.15 pF: with the large-signal input capacitance of the core (0.05 to 0.09 pF), resonates the
* 72 nH a side between count 2 at -13 dBm and count 3 at -3 dBm
XCtrim rfp rfn cap_cmim w=10u l=10u

* stage 1
Xone rfp rfn xa1 xb1 n1 shunt vss stage_one
Xstage1 xa1 xb1 vss n1 vss ccdd_stage_low
* 100 pF: keeps the overshoot under 0.15 V through the 50 ns shunt path at 0.3 mA
XCs1 n1 vss cap_cmim w=258u l=258u

* stage 2
Xswitch2 rfp rfn xa2 xb2 n2 n1 n1 shunt on2_a on2_b by2_a by2_b vss stage_switches
Xstage2 xa2 xb2 n1 n2 vss ccdd_stage_high
* 35 pF: gives the count-2 output a time constant near 3 us with the load
XCs2 n2 n1 cap_cmim w=153u l=153u

* stage 3
Xswitch3 rfp rfn xa3 xb3 vout n2 n1 shunt on3_a on3_b by3_a by3_b vss stage_switches
Xstage3 xa3 xb3 n2 vout vss ccdd_stage_high
* 35 pF: as XCs2
XCs3 vout n2 cap_cmim w=153u l=153u

* wire estimates
Cw_rfp rfp vss 10f
Cw_rfn rfn vss 10f
Cw_xa1 xa1 vss 2f
Cw_xb1 xb1 vss 2f
Cw_xa2 xa2 vss 2f
Cw_xb2 xb2 vss 2f
Cw_xa3 xa3 vss 2f
Cw_xb3 xb3 vss 2f
Cw_n1 n1 vss 5f
Cw_n2 n2 vss 5f
Cw_vout vout vss 5f
Cw_shunt shunt vss 3f
Cw_on2_a on2_a vss 3f
Cw_on2_b on2_b vss 3f
Cw_by2_a by2_a vss 3f
Cw_by2_b by2_b vss 3f
Cw_on3_a on3_a vss 3f
Cw_on3_b on3_b vss 3f
Cw_by3_a by3_a vss 3f
Cw_by3_b by3_b vss 3f
.ends rectifier_core
