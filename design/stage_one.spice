.subckt stage_one rfp rfn xa xb n1 shunt vss

* coupling
* 0.38 pF: twenty times the stage input capacitance, so little swing is lost
XCa rfp xa cap_cmim w=16u l=16u
* 0.38 pF: as XCa
XCb rfn xb cap_cmim w=16u l=16u

* shunt
* 2 um by 0.3 um: saturates near 0.5 mA at vdd, which limits the current it sinks
XMsh n1 shunt vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends stage_one
