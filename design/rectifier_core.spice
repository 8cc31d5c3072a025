.subckt rectifier_core rfp rfn vout n1 n2 shunt hold on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b vss

* match trim
* 0.12 pF in all: with the core's large-signal input capacitance and about 39 fF of drawn wiring on
* each rf node, resonates the 72 nH a side between count 2 at -13 dBm and count 3 at -3 dBm. Chosen
* on the extraction for a point of margin at -3 dBm and 5% at -13 dBm at fast_hot. The halves take
* opposite plate order so that rfp and rfn see the same bottom-plate parasitic.
XCtrim_a rfp rfn cap_cmim w=6.4u l=6.4u
XCtrim_b rfn rfp cap_cmim w=6.4u l=6.4u

* stage 1
Xone rfp rfn xa1 xb1 n1 shunt hold vss stage_one
Xstage1 xa1 xb1 vss n1 vss ccdd_stage_low
* storage units of 68 um by 68 um (6.9 pF), under the kit's 5,625 um2 a MIM device
* 35 pF: holds the overshoot of a -20 to -3 dBm step at count 1 (0.3 mA for the 50 ns shunt
* path) to 0.43 V, so stage 1 stays near 1.1 V at U1; five units
XCs1_1 n1 vss cap_cmim w=68u l=68u
XCs1_2 n1 vss cap_cmim w=68u l=68u
XCs1_3 n1 vss cap_cmim w=68u l=68u
XCs1_4 n1 vss cap_cmim w=68u l=68u
XCs1_5 n1 vss cap_cmim w=68u l=68u

* stage 2
Xswitch2 rfp rfn xa2 xb2 n2 n1 n1 shunt hold on2_a on2_b by2_a by2_b vss stage_switches
Xstage2 xa2 xb2 n1 n2 vss ccdd_stage_high
* 14 pF: two units, in series with XCs1 still ten times the 4 MHz pump charge; the bottom plate on n1
XCs2_1 n2 n1 cap_cmim w=68u l=68u
XCs2_2 n2 n1 cap_cmim w=68u l=68u

* stage 3
Xswitch3 rfp rfn xa3 xb3 vout n2 n1 shunt hold on3_a on3_b by3_a by3_b vss stage_switches
Xstage3 xa3 xb3 n2 vout vss ccdd_stage_high
* 14 pF: as XCs2, the bottom plate on n2
XCs3_1 vout n2 cap_cmim w=68u l=68u
XCs3_2 vout n2 cap_cmim w=68u l=68u
.ends rectifier_core
