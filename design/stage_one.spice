.subckt stage_one rfp rfn xa xb n1 shunt hold vss

* coupling
* 0.38 pF: twenty times the stage input capacitance, so little swing is lost
XCa rfp xa cap_cmim w=16u l=16u
* 0.38 pF: as XCa
XCb rfn xb cap_cmim w=16u l=16u

* shunts
* 2 um by 0.3 um: saturates near 0.5 mA at vdd, enough to hold count 1 or 2 at its up threshold
* while the loop adds a stage
XMsh n1 hold vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* At count 3 only this one runs. A shunt far above the surplus dumped the storage by 0.8 V before the
* comparator let go, so it is sized to a few times the few uA that -3 dBm leaves over at U3.
* 0.45 um by 3 um: about 15 uA at vdd, as the upper stages take at count 3
XMweak n1 shunt vss vss sg13_lv_nmos w=0.45u l=3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends stage_one
