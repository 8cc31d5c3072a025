.subckt switch_driver phase_a phase_b source gate plate release vss

* flying capacitors
* The drawn plates carry 15 to 19 fF of wiring, which took most of a 10 fF pump's charge.
* 25 fF: charges two 4 um gates within a few cycles against the plates' wiring
XC1 phase_a pump1 cap_cmim w=4.1u l=4.1u
* 25 fF: as XC1
XC2 phase_b plate cap_cmim w=4.1u l=4.1u

* clamp pair on the source node
* 0.3 um: restores a 25 fF plate to the source node within a half cycle
XMc1 pump1 plate source vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3 um: mirror of XMc1
XMc2 plate pump1 source vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rectifier to the gate
* 0.3 um: passes the plate charge to the gate within a half cycle, one side only because the gate carries no DC load
XMr1 pump1 plate gate gate sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* release
* Stopped phases leave part of the gate charge shared with pump1, enough to hold a 4 um
* switch half on. The opposite driver's plate toggles while this one is idle, so it
* empties the gate within a half cycle, and its off-state leak is the gate's keeper.
* 0.3 um: empties 20 fF of gate within 20 ns under 2 V of body bias
XMl gate release source vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* plate keeper
* An idle plate has no other path and was left 2 V below its source node as the stage
* charged. Held at the source, it also turns XMc1 on whenever pump1 falls behind.
* 0.15 um: only refreshes a 25 fF plate once a cycle
XMk plate release source vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends switch_driver
