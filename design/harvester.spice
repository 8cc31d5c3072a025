.subckt harvester rfp rfn vout vdd vss vref clk

* rectifier core
xcore rfp rfn vout n1 n2 up hold on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b vss rectifier_core

* sensing
* sel_dn equals sel_up[3:2] in the controller, so one cell drives both multiplexers
xdivider vout vss sel_up1 sel_up2 sel_up3 sel_up2 sel_up3 tap_up tap_dn sense_divider
xbias vdd vss bias comparator_bias
xcomp_up tap_up vref bias vdd vss up comparator
xcomp_dn vref tap_dn bias vdd vss dn comparator
xpor vdd vss rst_n por

* strong shunts below count 3 only
xhold hold sel_up3 up vdd vss sg13g2_nor2b_1

* controller, whose cells also drive the pump phases of the switch drivers
xcontrol clk rst_n up dn sel_up1 sel_up2 sel_up3 on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b
+ vdd vss stage_count_cosim

* wire estimates
cw_tap_up tap_up vss 5f
cw_tap_dn tap_dn vss 5f
cw_up up vss 25f
cw_hold hold vss 5f
cw_dn dn vss 5f
cw_bias bias vss 10f
cw_on2_a on2_a vss 5f
cw_on2_b on2_b vss 5f
cw_by2_a by2_a vss 5f
cw_by2_b by2_b vss 5f
cw_on3_a on3_a vss 5f
cw_on3_b on3_b vss 5f
cw_by3_a by3_a vss 5f
cw_by3_b by3_b vss 5f
.ends harvester
