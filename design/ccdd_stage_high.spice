.subckt ccdd_stage_high xa xb bot top vss

* pair to bot
* The bulk is the substrate, 0.36 to 2.4 V below bot, so these conduct later in the swing than in stage 1.
* 2 um: a 4 um pair gave stage 2 37 mV more at slow_cold but lowered the output through its input capacitance
XMn1 xa xb bot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um: mirror of XMn1
XMn2 xb xa bot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pair to top
* 4 um: bulk on top with no body bias, twice the NMOS width for the lower hole mobility
XMp1 xa xb top top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4 um: mirror of XMp1
XMp2 xb xa top top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends ccdd_stage_high
