.subckt por vdd vss rst_n

* ratios and delay
.param ksense=0.78 rsense=2e6 rdelay=0.7e6 rsh=1360 weff=0.46u

* level detector
* trip starts low and only a current above the detector threshold lifts it, so no ramp speed can start the delay early
xen dtop rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: a few kohm in series with the 2 Mohm divider, opens after release
xr1 dtop sense vss rhigh w=0.5u l={(1-ksense)*rsense*weff/rsh} b=0
* 0.44 Mohm: upper part of the divider
xr2 sense vss vss rhigh w=0.5u l={ksense*rsense*weff/rsh} b=0
* 1.56 Mohm: sense at 0.78 of the rail, so the detector trips near 0.86 V at typical and under 1 V at ss, -40 C
xmd mirror sense vss vss sg13_hv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 1u/1u thick oxide: its threshold spreads less over corners than the thin-oxide devices
xm1 mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* 0.5u/1u: diode of the mirror
xm2 trip mirror vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* 0.5u/1u: matched to xm1
xpd trip slow vss vss sg13_lv_nmos w=0.15u l=20u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/20u: tens of nA, the current the mirror must beat; off after release
xhold trip slow vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/1u: holds trip high once released, when the divider and mirror carry no current

* delay
xan tripb trip vss vss sg13_lv_nmos w=0.15u l=4u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/4u: weak, limits crowbar current while trip rises slowly on a slow ramp
xap tripb trip vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* 0.5u: outweighs the leakage of xan near 0.1 V of rail, so tripb starts high
xrd tripb slow vss rhigh w=0.5u l={rdelay*weff/rsh} b=0
* 0.7 Mohm: with xcd, about 1.6 us from trip to release at typical, which bounds every whole-circuit run from reset
* slow hangs from the rail, so it follows any ramp from the first millivolts and holds the reset state without a race against leakage
xcd vdd slow cap_cmim w=36.5u l=36.5u
* 2 pF: large against the gates on slow, so the delay is set by rhigh and cap_cmim

* output
xsn rst_n slow vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: drives one standard-cell input low from the first 0.1 V of rail
xsp rst_n slow vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/4u: weak, puts the inverter threshold low on the rc edge and limits crowbar current there
xsnap slow rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: snaps slow to vss once rst_n starts to rise, so the release edge is fast and latched

* wire estimates
cw_sense sense vss 1f
cw_mirror mirror vss 1f
cw_trip trip vss 1f
cw_tripb tripb vss 1f
cw_rst_n rst_n vss 2f
.ends
