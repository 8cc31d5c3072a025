.subckt switch_driver in clk vdd vss source gate

* clock gating
* 0.15 um: minimum, the inverters only drive gates
XMi1n inb in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.3 um: balances XMi1n
XMi1p inb in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.15 um: minimum
XMi2n clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.3 um: balances XMi2n
XMi2p clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* phase1 is in and clk, phase2 is in and not clk
* 0.15 um: minimum, pulls a 10 fF plate down in under 1 ns
XMa1n phase1 inb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.15 um: as XMa1n
XMa2n phase1 clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.6 um: series pair, so twice the inverter width
XMa1p na inb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.6 um: as XMa1p
XMa2p phase1 clkb na vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.15 um: as XMa1n
XMb1n phase2 inb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.15 um: as XMa1n
XMb2n phase2 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.6 um: as XMa1p
XMb1p nb inb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 0.6 um: as XMa1p
XMb2p phase2 clk nb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* flying capacitors
* 10 fF: charges a 2 um gate within two cycles at 40 nA of rail current
XC1 phase1 pump1 cap_cmim w=2.6u l=2.6u
* 10 fF: as XC1
XC2 phase2 pump2 cap_cmim w=2.6u l=2.6u

* clamp pair on the source node
* 0.3 um: restores a 10 fF plate to the source node within a half cycle
XMc1 pump1 pump2 source vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3 um: mirror of XMc1
XMc2 pump2 pump1 source vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rectifier to the gate
* 0.3 um: passes the plate charge to the gate within a half cycle
XMr1 pump1 pump2 gate gate sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3 um: mirror of XMr1
XMr2 pump2 pump1 gate gate sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bleed
* 1 um: its off-state leakage is the only discharge path once the clock stops, and takes milliseconds
XMl gate source source vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends switch_driver
