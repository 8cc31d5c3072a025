.subckt stage_switches rfp rfn xa xb top bot casc shunt hold on_a on_b by_a by_b vss

* coupling
* 0.38 pF: as in stage 1
XCa rfp pa cap_cmim w=16u l=16u
* 0.38 pF: as XCa
XCb rfn pb cap_cmim w=16u l=16u

* isolation held on by the stage voltage
* With no clock or rail these alone connect an active stage, so stage 1 is never left alone.
* 2 um: conducts near the bot peak of the swing, kept small for its off capacitance
XMia pa top xa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4 um: carries the top peak while the pumps are idle, XMqa does it while they run
XMpa pa bot xa top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 um: as XMia
XMib pb top xb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4 um: as XMpa
XMpb pb bot xb top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pumped assists
Xassist_n on_a on_b bot gate_n on_plate by_plate vss switch_driver
* 4 um: about the rail above bot, passes the lower part of the swing under body bias
XMna pa gate_n xa vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4 um: as XMna
XMnb pb gate_n xb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xassist_p on_a on_b top gate_p vss switch_driver_pmos
* 4 um: about the rail below top, passes the upper part of the swing at any stage voltage
XMqa pa gate_p xa top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4 um: as XMqa
XMqb pb gate_p xb top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* RF on an idle assist pair walks its floating gate down until the pair conducts again, which at slow_cold
* fed a bypassed stage and pulled the output from 1.09 to 0.91 V. The bypass gate holds the assist gate at top.
* 0.3 um by 0.45 um thick oxide: off at count 3 even at a 0.4 V stage, where the pumped gate lies only 0.6 V under its gate
XMkp top bypass_gate gate_p vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.14p ad=0.14p ps=1.56u pd=1.56u

* bypass
Xbypass by_a by_b bot bypass_gate by_plate on_plate vss switch_driver
* 2 um: under 1 kohm with 0.45 V of body bias at 1.08 V of drive
XMbp top bypass_gate bot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* shunt level shift
* The sink current is mirrored into the shunt, so the shunt takes a set current and lets go as soon
* as the sink stops. The weak sink alone runs at count 3, where a strong shunt emptied the storage
* far past the comparator's hysteresis before it released.
* 0.15 um by 10 um: about 1.5 uA at vdd, 15 uA in the shunt
XMsink sink_low shunt vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 1.2 um by 3 um: about 40 uA at vdd, 0.4 mA in the shunt to hold counts 1 and 2 at their up threshold
XMhold sink_low hold vss vss sg13_lv_nmos w=1.2u l=3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 0.6 um: cascode on casc, keeps the sinks under 1 V
XMcas1 sink_mid casc sink_low vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.6 um: cascode on bot, keeps XMcas1 under one stage voltage
XMcas2 mirror bot sink_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.5 um by 0.3 um: mirror input
XMm1 mirror mirror top top sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode keepers
* Each holds its node at the cascode gate while the shunt is off, so the cascodes stay
* off and draw no mirror current. With the shunt on they take under 1 uA of the sink current.
* 2 Mohm: under a microampere at 2 V
XRlow sink_low casc vss rhigh w=0.5u l=680u
* 2 Mohm: as XRlow
XRmid sink_mid bot vss rhigh w=0.5u l=680u

* shunt
* 5 um by 0.3 um: ten times XMm1
XMsh bot mirror top top sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends stage_switches
