stage switches through stage changes and a stopped clock
.param vbot=0.7
.param vstage=0.36
.param hold=1
.param tstop=20u

* supplies and stage nodes
vddl vddl 0 {vdd}
vbot bot 0 {vbot}
vtop top_src 0 {vbot + vstage}
rtop top_src top 100k
vcasc casc 0 {vbot}
vrf rf_src 0 0
rrf rf_src rf 50

* clock, stopped at tstop and then held at hold
vclk clk_src clk_mid pulse(0 {vdd} 10n 1n 1n 124n 250n {tstop/250n})
vheld clk_mid 0 pulse(0 {hold*vdd} {tstop} 1n 1n 1 2)
rclk clk_src clk_in 1k
xclkn clkn clk_in vddl 0 sg13g2_inv_1
xclkp clkp clkn vddl 0 sg13g2_inv_1

* active, bypassed from 5 us, active from 10 us, bypassed from 15 us
von en_on_src 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0)
vby en_by_src 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd})
ron en_on_src en_on 1k
rby en_by_src en_by 1k
xnona nona en_on clkp vddl 0 sg13g2_nand2_1
xnonb nonb en_on clkn vddl 0 sg13g2_nand2_1
xnbya nbya en_by clkp vddl 0 sg13g2_nand2_1
xnbyb nbyb en_by clkn vddl 0 sg13g2_nand2_1
xiona on_a nona vddl 0 sg13g2_inv_1
xionb on_b nonb vddl 0 sg13g2_inv_1
xibya by_a nbya vddl 0 sg13g2_inv_1
xibyb by_b nbyb vddl 0 sg13g2_inv_1
vsh shunt_src 0 0
rsh shunt_src shunt_in 1k
xbufsh shunt shunt_in vddl 0 sg13g2_buf_1

* switches with their stage
xsw rf rf xa xb top bot casc shunt shunt on_a on_b by_a by_b 0 stage_switches
xstage xa xb bot top 0 ccdd_stage_high

.control
set num_threads=1
save v(top) v(bot) v(xsw.gate_n) v(xsw.gate_p) v(xsw.bypass_gate) i(vddl)
tran 1n 40u 0 2n uic
let gate_n = v(xsw.gate_n) - v(bot)
let gate_p = v(top) - v(xsw.gate_p)
let bypass = v(xsw.bypass_gate) - v(bot)
let stage = v(top) - v(bot)
meas tran on_gate_n avg gate_n from=4u to=5u
meas tran on_gate_p avg gate_p from=4u to=5u
meas tran on_bypass avg bypass from=4u to=5u
meas tran on_stage avg stage from=4u to=5u
meas tran by_gate_n avg gate_n from=9u to=10u
meas tran by_gate_p avg gate_p from=9u to=10u
meas tran by_bypass avg bypass from=9u to=10u
meas tran by_stage avg stage from=9u to=10u
meas tran back_bypass avg bypass from=11u to=12u
meas tran back_stage avg stage from=11u to=12u
meas tran open_at when bypass=0.3 fall=last
meas tran stop_bypass avg bypass from=39u to=40u
meas tran stop_stage avg stage from=39u to=40u
meas tran idd avg i(vddl) from=3u to=5u
let idd_on_na = -1e9*idd
let open_us = 1e6*open_at - 20
echo "on_gate_n_v = $&on_gate_n"
echo "on_gate_p_v = $&on_gate_p"
echo "on_bypass_v = $&on_bypass"
echo "on_stage_v = $&on_stage"
echo "by_gate_n_v = $&by_gate_n"
echo "by_gate_p_v = $&by_gate_p"
echo "by_bypass_v = $&by_bypass"
echo "by_stage_v = $&by_stage"
echo "back_bypass_v = $&back_bypass"
echo "back_stage_v = $&back_stage"
echo "stop_bypass_v = $&stop_bypass"
echo "stop_stage_v = $&stop_stage"
echo "open_us = $&open_us"
echo "idd_on_na = $&idd_on_na"
.endc
.end
