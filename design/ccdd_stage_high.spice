.subckt ccdd_stage_high xa xb bot top vss

* pair to bot
* 2 um: as in stage 1, so each active stage adds the same input capacitance
XMn1 xa xb bot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um: mirror of XMn1
XMn2 xb xa bot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pair to top
* 4 um: twice the NMOS width for the lower hole mobility
XMp1 xa xb top top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4 um: mirror of XMp1
XMp2 xb xa top top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends ccdd_stage_high
