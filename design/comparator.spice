.subckt comparator inp inn bias vdd vss outp

* input stage with hysteresis
xmt tail bias vdd vdd sg13_lv_pmos w=16u l=2u as=7.68p ad=7.68p ps=32.96u pd=32.96u
* 16u/2u: about 0.3 uA tail from the shared bias core
xm1 d1 inp tail tail sg13_lv_pmos w=3u l=1u as=1.44p ad=1.44p ps=6.96u pd=6.96u
* 3 um2: 1.3 mV sigma a device; bulk on tail keeps vsg low at 0.3 V common mode
xm2 d2 inn tail tail sg13_lv_pmos w=3u l=1u as=1.44p ad=1.44p ps=6.96u pd=6.96u
* 3 um2: matched to xm1
xmd1 d1 d1 vss vss sg13_lv_nmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* 0.5u/4u: 2 um2 and moderate inversion, so the load adds about 2 mV of input offset
xmd2 d2 d2 vss vss sg13_lv_nmos w=0.5u l=4u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* 0.5u/4u: matched to xmd1
xmx1 d1 d2 vss vss sg13_lv_nmos w=0.575u l=4u as=0.28p ad=0.28p ps=2.11u pd=2.11u
* 1.15 times the diode: about 8 mV of hysteresis
xmx2 d2 d1 vss vss sg13_lv_nmos w=0.575u l=4u as=0.28p ad=0.28p ps=2.11u pd=2.11u
* 1.15 times the diode, matched to xmx1

* second stage
xmn3 mirror d1 vss vss sg13_lv_nmos w=0.15u l=2.4u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* half the diode's w/l at a fifth of its gate area, to keep d1 light
xmn4 second d2 vss vss sg13_lv_nmos w=0.15u l=2.4u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* matched to xmn3
xmp3 mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* 0.5u/0.5u: small gate, the mirror pole stays far above the first stage
xmp4 second mirror vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* matched to xmp3

* output inverter
xmn5 outp second vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: drives one standard-cell input in a few ns
xmp5 outp second vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.29p ad=0.29p ps=2.16u pd=2.16u
* 0.6u: twice the nmos for a mid-rail threshold

* wire estimates
cw_tail tail vss 2f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_mirror mirror vss 1f
cw_second second vss 1f
.ends
