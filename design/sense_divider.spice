.subckt sense_divider out vss sel_up1 sel_up2 sel_up3 sel_dn2 sel_dn3 tap_up tap_dn

* trip ratios, tap over out at 0.3 V, placed from the per-count tables of the extracted core (design notes)
* the up comparator trips about 2 mV above vref, so the u3 ratio is set for 3.326 V to centre the U3 trip at 3.35 V in its 3.25 to 3.45 V window
* U1 and D2 share one tap at 0.5 V: count 1 never reaches 20% while count 2 does from about -16 dBm, so count 1 hands over at 0.5 V
* (-16.6 to -14 dBm over the corners), and count 2 falls back under 0.5 V near -17 dBm, above its -18 dBm level (0.29 to 0.37 V)
* and under its level where count 1 trips (0.58 V or more), so neither hand-over undoes the other
* U2 at 1.29 V: with ff devices at 85 C on the 1.08 V rail count 2 falls under 20% above -10.3 dBm (1.37 V), so it
* hands over to count 3 near -10.9 dBm there, three sigma of comparator offset inside the 20% span
* D3 at 1.01 V on its own tap: after an addition at U2 the hold shunt leaves the output near 0.75 V at slow_cold, and
* count 3 must climb back over D3 before the wait after the change ends, so D3 lies under count 3's output 0.7 us
* after the addition; count 3 falls under it at -14 dBm or lower, where count 2 lies 0.17 V or more under U2,
* and both counts give 20% and 1.0 V or more inside the window, -13 dBm included
.param ru1={0.3/0.5}
.param rd3={0.3/1.01}
.param ru2={0.3/1.29}
.param ru3={0.3/3.326}

* string and kit constants
.param rstring=22e6 rsh=1360 weff=0.46u cdens=1.5e-3 tau=20u
* cend is the kit's rhigh end capacitance to substrate per ohm; cload covers a tap's switch junctions, comparator gate and wire
.param cend=16.1e-21 cwire=3f cload={8f+cwire} cshared={cload+2f}

* segment resistances, bottom up
.param r1={ru3*rstring} r2={(ru2-ru3)*rstring} r3={(rd3-ru2)*rstring}
.param r4={(ru1-rd3)*rstring} r5={(1-ru1)*rstring}

* charge to substrate at and below each tap, per volt of out
.param q1={(cend*(r1+r2)+cload)*ru3}
.param q2={q1+(cend*(r2+r3)+cload)*ru2}
.param q3={q2+(cend*(r3+r4)+cload)*rd3}
.param q4={q3+(cend*(r4+r5)+cshared)*ru1}

* compensation capacitor sides from c = (tau + rstring * q below) / r; capacitors over the kit's largest mim device
* (5,625 um2) are split into equal instances: two for u3, four for the short d3 segment
.param a1={sqrt(tau/r1/cdens/2)}
.param a2={sqrt((tau+rstring*q1)/r2/cdens)}
.param a3={sqrt((tau+rstring*q2)/r3/cdens/4)}
.param a4={sqrt((tau+rstring*q3)/r4/cdens)}
.param a5={sqrt((tau+rstring*q4)/r5/cdens)}

* string
xr1 u3 vss vss rhigh w=0.5u l={r1*weff/rsh} b=0
* 1.98 Mohm: u3 tap at 0.3 / 3.326 of out
xc1a u3 vss cap_cmim w={a1} l={a1}
* 5.04 pF: half of tau over r1
xc1b u3 vss cap_cmim w={a1} l={a1}
* 5.04 pF: the other half
xr2 u2 u3 vss rhigh w=0.5u l={r2*weff/rsh} b=0
* 3.13 Mohm: u2 tap at 0.3 / 1.29 of out
xc2 u2 u3 cap_cmim w={a2} l={a2}
* 6.5 pF: tau over r2 plus the substrate charge below
xr3 d3 u2 vss rhigh w=0.5u l={r3*weff/rsh} b=0
* 1.42 Mohm: d3 tap at 0.3 / 1.01 of out
xc3a d3 u2 cap_cmim w={a3} l={a3}
* 3.6 pF: a quarter of tau over r3 plus the substrate charge below
xc3b d3 u2 cap_cmim w={a3} l={a3}
* 3.6 pF: second quarter
xc3c d3 u2 cap_cmim w={a3} l={a3}
* 3.6 pF: third quarter
xc3d d3 u2 cap_cmim w={a3} l={a3}
* 3.6 pF: last quarter
xr4 u1 d3 vss rhigh w=0.5u l={r4*weff/rsh} b=0
* 6.67 Mohm: u1 and d2 tap at 0.3 / 0.5 of out
xc4 u1 d3 cap_cmim w={a4} l={a4}
* 3.2 pF: tau over r4 plus the substrate charge below
xr5 out u1 vss rhigh w=0.5u l={r5*weff/rsh} b=0
* 8.8 Mohm: brings the string to 22 Mohm, 0.45% of the load current
xc5 out u1 cap_cmim w={a5} l={a5}
* 2.9 pF: tau over r5 plus the substrate charge below

* keeper supply, high at every count while the rail is up
* any is sel_dn2 or sel_dn3, and rail is any or sel_up1, so each pair is never high at once and each pass device sees its partner low when it conducts
xor2 any sel_dn3 sel_dn2 any sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: passes sel_dn2 when sel_dn3 is low; well on its output, the highest node
xor3 any sel_dn2 sel_dn3 any sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: passes sel_dn3 when sel_dn2 is low
xkeep any sel_up1 vss vss sg13_lv_nmos w=0.15u l=1u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/1u: holds any at vss on count 1, where both pass devices are off
xrail1 rail any sel_up1 rail sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: passes sel_up1 on count 1
xrail2 rail sel_up1 any rail sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: passes any on counts 2 and 3

* up multiplexer
* thick-oxide switches throughout, because a thin-oxide switch held on leaks about 1 nA of gate current into its tap at 85 C, 1.5% of the U1 ratio
* u1 reaches 2.1 V at 3.5 V out, so both of its switches sit behind one thick-oxide cascode; its gate is at the rail on
* counts 1 and 2, where a selected switch pulls u1_low to the comparator's input, and on the d3 tap (0.3 of out) at
* count 3, where the keepers hold u1_low at the rail: off whichever side is higher, with 1.2 V or less across any pair
xgu1 u1 gate_u1 u1_low vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u thick oxide: as wide as the switches behind it
xgp1 gate_u1 sel_up3 rail rail sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/0.13u: cascode gate to the rail on counts 1 and 2; short, because with the rail down it alone ties gate_u1 in the dc solution
* (0.15u/2u left it floating, and the pce bench's operating point failed at slow_cold); its off leakage at 85 C reaches the d3 tap
* through xgn1 at count 3 and moves D3 by about 1.4%
xgn1 tap_dn sel_dn3 gate_u1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/0.45u thick oxide: cascode gate to tap_dn, the d3 tap, at count 3; no gate current into the tap
xsu1 u1_low sel_up1 tap_up vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: a rising tap turns its follower nearly off at ss and -40 C, so the switch is wide to settle within 0.1 us; off, far under 0.1 nA between taps at 85 C
xsu2 u2 sel_up2 tap_up vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: same as xsu1
xsu3 u3 sel_up3 tap_up vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: same as xsu1
xrestu tap_up tap_up vss vss sg13_hv_nmos w=0.3u l=10u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/10u thick oxide: holds tap_up with no select high, under 0.1 nA at 0.3 V and 85 C

* down multiplexer
xsd2 u1_low sel_dn2 tap_dn vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: same as xsu1, on the shared cascode
xsd3 d3 sel_dn3 tap_dn vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: same as xsu1
* at count 1 sel_up1 lifts tap_dn a threshold below the rail, so the down comparator reads not below
xlift sel_up1 sel_up1 tap_dn vss sg13_hv_nmos w=0.3u l=1u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/1u thick oxide: tap_dn at 0.57 V or more at ss and -40 C; off at counts 2 and 3, its leakage into u1 and d3 is far below a thin-oxide device's

* u1_low keepers, in series: both conduct only at count 3, where neither sel_up1 nor sel_dn2 is high
xku1 u1_low sel_up1 keep rail sg13_lv_pmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: long, to keep its off leakage out of the u1 tap at counts 1 and 2
xkd2 keep sel_dn2 rail rail sg13_lv_pmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: same as xku1

* wire estimates
cw_u3 u3 vss {cwire}
cw_u2 u2 vss {cwire}
cw_d3 d3 vss {cwire}
cw_u1 u1 vss {cwire}
cw_u1_low u1_low vss 2f
cw_any any vss 2f
cw_rail rail vss 3f
cw_keep keep vss 1f
cw_gate_u1 gate_u1 vss 2f
.ends
