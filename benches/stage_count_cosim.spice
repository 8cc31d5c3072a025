* stage-count controller in Icarus through d_cosim, buffered by kit standard cells

.subckt stage_count_cosim clk rst_n up dn on2 on3 sel_up1 sel_up2 sel_up3 sel_dn2 sel_dn3 vdd vss

* input buffers
xbuf_clk clk_b clk vdd vss sg13g2_buf_1
xbuf_rst rst_n_b rst_n vdd vss sg13g2_buf_1
xbuf_up up_b up vdd vss sg13g2_buf_1
xbuf_dn dn_b dn vdd vss sg13g2_buf_1

* controller
aadc [clk_b rst_n_b up_b dn_b] [clk_d rst_n_d up_d dn_d] stage_count_adc
acosim [clk_d rst_n_d up_d dn_d] [on3_d on2_d sel_up3_d sel_up2_d sel_up1_d sel_dn3_d sel_dn2_d] stage_count_rtl
adac [on3_d on2_d sel_up3_d sel_up2_d sel_up1_d sel_dn3_d sel_dn2_d]
+ [on3_a on2_a sel_up3_a sel_up2_a sel_up1_a sel_dn3_a sel_dn2_a] stage_count_dac

* output buffers
xbuf_on2 on2 on2_a vdd vss sg13g2_buf_1
xbuf_on3 on3 on3_a vdd vss sg13g2_buf_1
xbuf_sel_up1 sel_up1 sel_up1_a vdd vss sg13g2_buf_1
xbuf_sel_up2 sel_up2 sel_up2_a vdd vss sg13g2_buf_1
xbuf_sel_up3 sel_up3 sel_up3_a vdd vss sg13g2_buf_1
xbuf_sel_dn2 sel_dn2 sel_dn2_a vdd vss sg13g2_buf_1
xbuf_sel_dn3 sel_dn3 sel_dn3_a vdd vss sg13g2_buf_1

* vectors follow the module's port order, most significant bit first
.model stage_count_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model stage_count_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stage_count.vvp"]
.model stage_count_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends stage_count_cosim
