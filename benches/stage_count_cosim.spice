* stage-count controller in Icarus through d_cosim, behind kit inverters

.subckt stage_count_cosim clk rst_n up dn sel_up1 sel_up2 sel_up3
+ on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b vdd vss

* input cells
xin_clk clk_n clk vdd vss sg13g2_inv_1
xin_rst rst_n_n rst_n vdd vss sg13g2_inv_1
xin_up up_n up vdd vss sg13g2_inv_1
xin_dn dn_n dn vdd vss sg13g2_inv_1

* inverters are the lightest kit cells, so the bridges undo their inversion in the digital domain
aadc [clk_n rst_n_n up_n dn_n] [clk_i rst_n_i up_i dn_i] stage_count_adc
ainv_clk clk_i clk_d stage_count_not
ainv_rst rst_n_i rst_n_d stage_count_not
ainv_up up_i up_d stage_count_not
ainv_dn dn_i dn_d stage_count_not

* controller
* sel_dn equals sel_up[3:2] and stage_on is read from the selects, so those outputs stay digital
acosim [clk_d rst_n_d up_d dn_d]
+ [on3_d on2_d sel_up3_d sel_up2_d sel_up1_d sel_dn3_d sel_dn2_d
+ pump_on_a3 pump_on_a2 pump_on_b3 pump_on_b2 pump_by_a3 pump_by_a2 pump_by_b3 pump_by_b2] stage_count_rtl
adac [sel_up3_d sel_up2_d sel_up1_d pump_on_a3 pump_on_a2 pump_on_b3 pump_on_b2
+ pump_by_a3 pump_by_a2 pump_by_b3 pump_by_b2]
+ [sel_up3_s sel_up2_s sel_up1_s on3_a_s on2_a_s on3_b_s on2_b_s by3_a_s by2_a_s by3_b_s by2_b_s] stage_count_dac

* The bridge steps its output within one time step although its t_rise is 1 ns (seen in the stress
* bench and in a bridge on its own), and that step kicked a boundary cell's output 0.16 V beyond its
* rails through the Miller capacitance. 10 kohm and 2 fF stand for the controller's driving cell and
* a short wire: with the cell's input they give a time constant of about 45 ps, as from a placed cell.
rsel_up3 sel_up3_s sel_up3_n 10k
csel_up3 sel_up3_n vss 2f
rsel_up2 sel_up2_s sel_up2_n 10k
csel_up2 sel_up2_n vss 2f
rsel_up1 sel_up1_s sel_up1_n 10k
csel_up1 sel_up1_n vss 2f
ron3_a on3_a_s on3_a_n 10k
con3_a on3_a_n vss 2f
ron2_a on2_a_s on2_a_n 10k
con2_a on2_a_n vss 2f
ron3_b on3_b_s on3_b_n 10k
con3_b on3_b_n vss 2f
ron2_b on2_b_s on2_b_n 10k
con2_b on2_b_n vss 2f
rby3_a by3_a_s by3_a_n 10k
cby3_a by3_a_n vss 2f
rby2_a by2_a_s by2_a_n 10k
cby2_a by2_a_n vss 2f
rby3_b by3_b_s by3_b_n 10k
cby3_b by3_b_n vss 2f
rby2_b by2_b_s by2_b_n 10k
cby2_b by2_b_n vss 2f

* output cells
xout_sel_up1 sel_up1 sel_up1_n vdd vss sg13g2_inv_1
xout_sel_up2 sel_up2 sel_up2_n vdd vss sg13g2_inv_1
xout_sel_up3 sel_up3 sel_up3_n vdd vss sg13g2_inv_1
xout_on2_a on2_a on2_a_n vdd vss sg13g2_inv_1
xout_on2_b on2_b on2_b_n vdd vss sg13g2_inv_1
xout_by2_a by2_a by2_a_n vdd vss sg13g2_inv_1
xout_by2_b by2_b by2_b_n vdd vss sg13g2_inv_1
xout_on3_a on3_a on3_a_n vdd vss sg13g2_inv_1
xout_on3_b on3_b on3_b_n vdd vss sg13g2_inv_1
xout_by3_a by3_a by3_a_n vdd vss sg13g2_inv_1
xout_by3_b by3_b by3_b_n vdd vss sg13g2_inv_1

* vectors follow the module's port order, most significant bit first
.model stage_count_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model stage_count_not d_inverter rise_delay=1e-12 fall_delay=1e-12
.model stage_count_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stage_count.vvp"]
.model stage_count_dac dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n

.ends stage_count_cosim
