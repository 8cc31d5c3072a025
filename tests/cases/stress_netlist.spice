.subckt inner a b top vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u
xp a b top top sg13_lv_pmos w=2u l=0.13u
xc a top cap_cmim w=5u l=5u
.ends inner
.subckt outer in out vdd vss
xi1 in mid vdd vss inner
xi2 mid out vdd vss inner
.ends outer
