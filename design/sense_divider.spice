.subckt sense_divider out vss sel_up1 sel_up2 sel_up3 sel_dn2 sel_dn3 tap_up tap_dn

* trip ratios, tap over out at 0.3 V
.param ru1={0.3/0.66}
.param ru2={0.3/1.5}
.param ru3={0.3/3.35}
.param rd2={0.3/0.61}
.param rd3={0.3/1.3}

* string and kit constants
.param rstring=22e6 rsh=1360 weff=0.46u cdens=1.5e-3 tau=20u
* cend is the kit's rhigh end capacitance to substrate per ohm; cload covers a tap's switch junctions and comparator gate
.param cend=16.1e-21 cload=8f

* segment resistances, bottom up
.param r1={ru3*rstring} r2={(ru2-ru3)*rstring} r3={(rd3-ru2)*rstring}
.param r4={(ru1-rd3)*rstring} r5={(rd2-ru1)*rstring} r6={(1-rd2)*rstring}

* charge to substrate at and below each tap, per volt of out
.param q1={(cend*(r1+r2)+cload)*ru3}
.param q2={q1+(cend*(r2+r3)+cload)*ru2}
.param q3={q2+(cend*(r3+r4)+cload)*rd3}
.param q4={q3+(cend*(r4+r5)+cload)*ru1}
.param q5={q4+(cend*(r5+r6)+cload)*rd2}

* compensation capacitor sides from c = (tau + rstring * q below) / r
.param a1={sqrt(tau/r1/cdens)}
.param a2={sqrt((tau+rstring*q1)/r2/cdens)}
.param a3={sqrt((tau+rstring*q2)/r3/cdens)}
.param a4={sqrt((tau+rstring*q3)/r4/cdens)}
.param a5={sqrt((tau+rstring*q4)/r5/cdens)}
.param a6={sqrt((tau+rstring*q5)/r6/cdens)}

* string
xr1 u3 vss vss rhigh w=0.5u l={r1*weff/rsh} b=0
* 1.97 Mohm: u3 tap at 0.3 / 3.35 of out
xc1 u3 vss cap_cmim w={a1} l={a1}
* 10.2 pF: tau over r1
xr2 u2 u3 vss rhigh w=0.5u l={r2*weff/rsh} b=0
* 2.43 Mohm: u2 tap at 0.3 / 1.5 of out
xc2 u2 u3 cap_cmim w={a2} l={a2}
* 8.3 pF: tau over r2 plus the substrate charge below
xr3 d3 u2 vss rhigh w=0.5u l={r3*weff/rsh} b=0
* 0.68 Mohm: d3 tap at 0.3 / 1.3 of out
xc3 d3 u2 cap_cmim w={a3} l={a3}
* 30.2 pF: tau over r3 plus the substrate charge below
xr4 u1 d3 vss rhigh w=0.5u l={r4*weff/rsh} b=0
* 4.92 Mohm: u1 tap at 0.3 / 0.66 of out
xc4 u1 d3 cap_cmim w={a4} l={a4}
* 4.2 pF: tau over r4 plus the substrate charge below
xr5 d2 u1 vss rhigh w=0.5u l={r5*weff/rsh} b=0
* 0.82 Mohm: d2 tap at 0.3 / 0.61 of out
xc5 d2 u1 cap_cmim w={a5} l={a5}
* 26.7 pF: tau over r5 plus the substrate charge below
xr6 out d2 vss rhigh w=0.5u l={r6*weff/rsh} b=0
* 11.18 Mohm: brings the string to 22 Mohm, 0.45% of the load current
xc6 out d2 cap_cmim w={a6} l={a6}
* 2.2 pF: tau over r6 plus the substrate charge below

* up multiplexer
xsu1 u1 sel_up1 tap_up vss sg13_lv_nmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: under 1 Mohm on, a few ns into the comparator gate; off, under 0.1 nA between taps at 85 C
xsu2 u2 sel_up2 tap_up vss sg13_lv_nmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: same as xsu1
xsu3 u3 sel_up3 tap_up vss sg13_lv_nmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: same as xsu1
xrestu tap_up tap_up vss vss sg13_hv_nmos w=0.3u l=10u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/10u thick oxide: holds tap_up with no select high, under 0.1 nA at 0.3 V and 85 C

* count 2 or 3
* d2 reaches 1.6 V at 3.5 V out, so its path starts with a cascode whose gate is at the rail whenever sel_dn2 or sel_dn3 is high
xor2 any sel_dn3 sel_dn2 any sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: passes sel_dn2 when sel_dn3 is low; well on the output, the highest node
xor3 any sel_dn2 sel_dn3 any sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: passes sel_dn3 when sel_dn2 is low

* down multiplexer
xcas d2 any d2_low vss sg13_hv_nmos w=1u l=0.45u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 1u/0.45u thick oxide: d2_low floats at count 3 and creeps above the gate less one threshold, so the higher threshold keeps it under 1.1 V
xsd2 d2_low sel_dn2 tap_dn vss sg13_lv_nmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: same as xsu1
xsd3 d3 sel_dn3 tap_dn vss sg13_lv_nmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: same as xsu1
* at count 1 sel_up1 lifts tap_dn a threshold below the rail, so the down comparator reads not below
xlift1 sel_up1 sel_up1 lift vss sg13_lv_nmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u, two in series: off, the stack keeps leakage out of d2 and d3 under 0.1 nA at 85 C
xlift2 lift sel_up1 tap_dn vss sg13_lv_nmos w=0.15u l=2u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/2u: same as xlift1
.ends
