.subckt switch_driver_pmos phase_a phase_b source gate vss

* flying capacitors
* 25 fF: as in switch_driver, for the same two 4 um gates
XC1 phase_a pump1 cap_cmim w=4.1u l=4.1u
* 25 fF: as XC1
XC2 phase_b pump2 cap_cmim w=4.1u l=4.1u

* clamp pair on the source node
* 0.15 um by 1 um: restores a 25 fF plate within a half cycle but slowly, to leave the release pair time
XMc1 pump1 pump2 source source sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.15 um by 1 um: mirror of XMc1
XMc2 pump2 pump1 source source sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* rectifier to the gate
* The NMOS bulk is the substrate, up to 2.4 V below these nodes. The rectifier only
* passes the low plate level, so the body bias costs speed and not level.
* 0.6 um: passes the plate charge within a half cycle under that body bias
XMr1 pump1 pump2 gate vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* plate equaliser
* Once the gate is released an idle pump latched with one plate at the source and the other on no
* path, which left a fast output rise 3.6 V across the clamps. Gated by the released gate, this ties
* the plates together; while pumping the gate lies a rail under the plates and it stays off.
* 0.3 um: equalises two 25 fF plates within a cycle under the substrate's body bias
XMe pump1 gate pump2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* release pair
* Stopped phases push both plates down, which holds a PMOS gate on, unlike the NMOS
* driver. The series pair conducts only while both plates are low, lifts the gate to
* the source and then keeps it there. While pumping one plate is always at the source.
* 0.5 um: lifts two 4 um gates by the rail within a few ns, ahead of the clamps
XMs1 gate pump1 middle source sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 um: as XMs1
XMs2 middle pump2 source source sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends switch_driver_pmos
