.subckt sense_divider out vss sel_up1 sel_up2 sel_up3 sel_dn2 sel_dn3 tap_up tap_dn

* trip ratios, tap over out at 0.3 V
* the up comparator trips about 2 mV above vref, so the u3 ratio is set for 3.326 V to centre the U3 trip at 3.35 V in its 3.25 to 3.45 V window
* D3 shares the U2 tap and trips near 1.49 V, clear of count 3 at -13 dBm (up to 1.43 V) and under count 2 at -8 dBm (1.64 V or more)
.param ru1={0.3/0.66}
.param ru2={0.3/1.5}
.param ru3={0.3/3.326}
.param rd2={0.3/0.61}

* string and kit constants
.param rstring=22e6 rsh=1360 weff=0.46u cdens=1.5e-3 tau=20u
* cend is the kit's rhigh end capacitance to substrate per ohm; cload covers a tap's switch junctions, comparator gate and wire
.param cend=16.1e-21 cwire=3f cload={8f+cwire} cshared={cload+2f}

* segment resistances, bottom up
.param r1={ru3*rstring} r2={(ru2-ru3)*rstring} r3={(ru1-ru2)*rstring}
.param r4={(rd2-ru1)*rstring} r5={(1-rd2)*rstring}

* charge to substrate at and below each tap, per volt of out
.param q1={(cend*(r1+r2)+cload)*ru3}
.param q2={q1+(cend*(r2+r3)+cshared)*ru2}
.param q3={q2+(cend*(r3+r4)+cload)*ru1}
.param q4={q3+(cend*(r4+r5)+cload)*rd2}

* compensation capacitor sides from c = (tau + rstring * q below) / r
.param a1={sqrt(tau/r1/cdens)}
.param a2={sqrt((tau+rstring*q1)/r2/cdens)}
.param a3={sqrt((tau+rstring*q2)/r3/cdens)}
.param a4={sqrt((tau+rstring*q3)/r4/cdens)}
.param a5={sqrt((tau+rstring*q4)/r5/cdens)}

* string
xr1 u3 vss vss rhigh w=0.5u l={r1*weff/rsh} b=0
* 1.98 Mohm: u3 tap at 0.3 / 3.326 of out
xc1 u3 vss cap_cmim w={a1} l={a1}
* 10.1 pF: tau over r1
xr2 u2 u3 vss rhigh w=0.5u l={r2*weff/rsh} b=0
* 2.42 Mohm: u2 and d3 tap at 0.3 / 1.5 of out
xc2 u2 u3 cap_cmim w={a2} l={a2}
* 8.4 pF: tau over r2 plus the substrate charge below
xr3 u1 u2 vss rhigh w=0.5u l={r3*weff/rsh} b=0
* 5.6 Mohm: u1 tap at 0.3 / 0.66 of out
xc3 u1 u2 cap_cmim w={a3} l={a3}
* 3.7 pF: tau over r3 plus the substrate charge below
xr4 d2 u1 vss rhigh w=0.5u l={r4*weff/rsh} b=0
* 0.82 Mohm: d2 tap at 0.3 / 0.61 of out
xc4 d2 u1 cap_cmim w={a4} l={a4}
* 26.8 pF: tau over r4 plus the substrate charge below
xr5 out d2 vss rhigh w=0.5u l={r5*weff/rsh} b=0
* 11.18 Mohm: brings the string to 22 Mohm, 0.45% of the load current
xc5 out d2 cap_cmim w={a5} l={a5}
* 2.2 pF: tau over r5 plus the substrate charge below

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
* thick-oxide switches throughout, because a thin-oxide switch held on leaks about 1 nA of gate current into its tap at 85 C, 1.5% of the D2 ratio
* u1 reaches 1.6 V at 3.5 V out, so its switch sits behind a thick-oxide cascode
xgu1 u1 gate_u1 u1_low vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u thick oxide: as wide as the switch behind it
xsu1 u1_low sel_up1 tap_up vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: a rising tap turns its follower nearly off at ss and -40 C, so the switch is wide to settle within 0.1 us; off, far under 0.1 nA between taps at 85 C
xsu2 u2 sel_up2 tap_up vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: same as xsu1
xsu3 u3 sel_up3 tap_up vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: same as xsu1
xrestu tap_up tap_up vss vss sg13_hv_nmos w=0.3u l=10u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/10u thick oxide: holds tap_up with no select high, under 0.1 nA at 0.3 V and 85 C

* u1 cascode off its count
* on counts 2 and 3 u1_low is held at the rail and the cascode gate at the selected up tap, which lies below u1, so the cascode is off with no current into the string and no pair above 1.3 V
xgp1 gate_u1 any sel_up1 gate_u1 sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: cascode gate to the rail on count 1
xgn1 tap_up any gate_u1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/0.45u thick oxide: cascode gate to tap_up on counts 2 and 3, no gate current into the tap
xku1 u1_low sel_up1 rail rail sg13_lv_pmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: holds u1_low at the rail off count 1; long, to keep its off leakage out of the u1 tap on count 1

* down multiplexer
* d2 reaches 1.7 V at 3.5 V out and gets the same cascode as u1
xcas d2 gate_d2 d2_low vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u thick oxide: same as xgu1
xsd2 d2_low sel_dn2 tap_dn vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: same as xsu1
xsd3 u2 sel_dn3 tap_dn vss sg13_hv_nmos w=2u l=0.45u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 2u/0.45u: same as xsu1
* at count 1 sel_up1 lifts tap_dn a threshold below the rail, so the down comparator reads not below
xlift sel_up1 sel_up1 tap_dn vss sg13_hv_nmos w=0.3u l=1u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/1u thick oxide: tap_dn at 0.57 V or more at ss and -40 C; off at counts 2 and 3, its leakage into d2 and d3 is far below a thin-oxide device's

* d2 cascode off its count
* as for u1, with the cascode gate on tap_up at count 1 (the u1 tap) and on tap_dn at count 3 (the shared u2 tap), both below d2
xgp2 gate_d2 tap_dn sel_dn2 gate_d2 sg13_lv_pmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: cascode gate to the rail on count 2, where tap_dn sits near 0.3 V; off at count 3 its gate is at its drain, and a short device drew 0.75% from the D3 tap at 85 C
xgn2 tap_up sel_up1 gate_d2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/0.45u thick oxide: same as xgn1
xgn3 tap_dn sel_dn3 gate_d2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/0.45u thick oxide: same as xgn1
xkd2 d2_low sel_dn2 rail rail sg13_lv_pmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: same as xku1

* wire estimates
cw_u3 u3 vss {cwire}
cw_u2 u2 vss {cwire}
cw_u1 u1 vss {cwire}
cw_d2 d2 vss {cwire}
cw_u1_low u1_low vss 2f
cw_d2_low d2_low vss 2f
cw_any any vss 2f
cw_rail rail vss 3f
cw_gate_u1 gate_u1 vss 2f
cw_gate_d2 gate_d2 vss 2f
.ends
