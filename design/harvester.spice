.subckt harvester rfp rfn vout vdd vss vref clk

* rectifier core
xcore rfp rfn vout n1 n2 shunt on2 on3 clkbuf vdd vss rectifier_core

* sensing
xdivider vout vss sel_up1 sel_up2 sel_up3 sel_dn2 sel_dn3 tap_up tap_dn sense_divider
xcomp_up tap_up vref vdd vss up comparator
xcomp_dn vref tap_dn vdd vss dn comparator
xpor vdd vss rst_n por

* shunt drive straight from the up comparator, ahead of the clock
xshunt_buf shunt up vdd vss sg13g2_buf_2

* clock to the switch drivers
xclk_buf clkbuf clk vdd vss sg13g2_buf_2

* controller
xcontrol clk rst_n up dn on2 on3 sel_up1 sel_up2 sel_up3 sel_dn2 sel_dn3 vdd vss stage_count_cosim

* wire estimates
cw_tap_up tap_up vss 5f
cw_tap_dn tap_dn vss 5f
cw_up up vss 10f
cw_dn dn vss 5f
cw_shunt shunt vss 20f
cw_clkbuf clkbuf vss 20f
.ends harvester
