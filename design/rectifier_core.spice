.subckt rectifier_core rfp rfn vout n1 n2 shunt on2 on3 clk vdd vss

* match trim
* 0.13 pF: with the input capacitance of the core, resonates the 87 nH per side of the match
XCtrim rfp rfn cap_cmim w=9.4u l=9.4u

* stage 1
Xone rfp rfn xa1 xb1 n1 shunt vss stage_one
Xstage1 xa1 xb1 vss n1 vss ccdd_stage_low
* 100 pF: keeps the overshoot under 0.15 V through the 50 ns shunt path at 0.3 mA
XCs1 n1 vss cap_cmim w=258u l=258u

* stage 2
Xswitch2 rfp rfn xa2 xb2 n2 n1 n1 on2 shunt clk vdd vss stage_switches
Xstage2 xa2 xb2 n1 n2 vss ccdd_stage_high
* 35 pF: gives the count-2 output a time constant near 3 us with the load
XCs2 n2 n1 cap_cmim w=153u l=153u

* stage 3
Xswitch3 rfp rfn xa3 xb3 vout n2 n1 on3 shunt clk vdd vss stage_switches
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
Cw_clk clk vss 5f
.ends rectifier_core
