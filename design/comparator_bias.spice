.subckt comparator_bias vdd vss bias

* ptat core
xmb1 bias_n bias_n vss vss sg13_lv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 1u/2u: weak inversion at 25 nA, so the core current is n vt ln(4) over the resistor
xmb2 bias bias_n degen vss sg13_lv_nmos w=4u l=2u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* 4u/2u: four times xmb1, sets ln(4) of the degeneration voltage
xrb degen vss vss rhigh w=0.5u l=860u b=0
* 2.5 Mohm: about 25 nA per core branch at 27 C
xmb3 bias_n bias vdd vdd sg13_lv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 1u/2u: unit of every pmos mirror from bias, the comparator tails included
xmb4 bias bias vdd vdd sg13_lv_pmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 1u/2u: same unit as xmb3

* start-up
* the kick node rides up with the rail and pulls bias low, so the core leaves its zero-current state on any ramp; once running, xms2 holds it at vss and the branch draws no static current
xcs vdd kick cap_cmim w=6u l=6u
* 54 fF: keeps kick near the rail over a 100 us ramp against leakage
xms2 kick bias_n vss vss sg13_lv_nmos w=1u l=2u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 1u/2u: mirrors the core, discharges kick within a few hundred ns
xms3 bias kick vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* 0.5u/0.5u: sinks several uA from bias when kick is high

* wire estimates
cw_bias_n bias_n vss 2f
cw_degen degen vss 1f
cw_kick kick vss 1f
.ends
