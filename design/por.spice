.subckt por vdd vss rst_n

* level detector
* the branch conducts only once vdd exceeds a pmos and an nmos threshold in series, about 0.9 V
xmen top rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* 0.5u: low drop in series with the detector, opens after release so no static current flows
xmp1 sense sense top top sg13_lv_pmos w=2u l=0.5u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* 0.3u/2u: pmos threshold of the detector, tens of nA at 1.2 V
xmn1 sense sense vss vss sg13_lv_nmos w=1u l=1u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 0.3u/2u: nmos threshold of the detector

* delay
xmp2 delay sense top top sg13_lv_pmos w=0.3u l=2u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u/2u: mirrors the detector current onto the delay capacitor
xcd delay vss cap_cmim w=8u l=8u
* 96 fF: a few us of delay at the detector current
xmhold delay late vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: latches the delay node high once released
xmleak delay late vss vss sg13_lv_nmos w=0.15u l=8u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/8u: outweighs the detector below about 0.9 V, so the delay only starts near the trip level

* output
xmn3 late delay vss vss sg13_lv_nmos w=0.15u l=1u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/1u: weak first inverter limits crowbar current on the slow delay edge
xmp3 late delay vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.07p ad=0.07p ps=1.26u pd=1.26u
* 0.15u/1u: same reason as xmn3
xmn4 rst_n late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.56u pd=1.56u
* 0.3u: drives one standard-cell input
xmp4 rst_n late vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.29p ad=0.29p ps=2.16u pd=2.16u
* 0.6u: twice the nmos for a mid-rail threshold
.ends
