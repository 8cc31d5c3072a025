stage-count controller through d_cosim: reset, dn dwell, short up pulse

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/stage_count_cosim.spice

.options reltol=1e-4 method=gear

vdd vdd 0 {vdd}

* clock, 4 MHz, rising edges at 125 ns + k * 250 ns
vclk clk_src 0 pulse(0 {vdd} 125n 2n 2n 123n 250n)
rclk clk_src clk 1k

* reset released at 1 us
vrst rst_src 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_src rst_r 1k
xdrv_rst rst_n rst_r vdd 0 sg13g2_buf_1

* up: 40 ns pulse between clock edges at 7.2 us, then held from 15.05 us to 17.05 us
vup up_src 0 pwl(0 0 7.2u 0 7.202u {vdd} 7.24u {vdd} 7.242u 0
+ 15.05u 0 15.052u {vdd} 17.05u {vdd} 17.052u 0)
rup up_src up_r 1k
xdrv_up up up_r vdd 0 sg13g2_buf_1

* dn: six cycles, three cycles, then twenty cycles
vdn dn_src 0 pwl(0 0 2.05u 0 2.052u {vdd} 3.55u {vdd} 3.552u 0
+ 5.05u 0 5.052u {vdd} 5.8u {vdd} 5.802u 0
+ 9.05u 0 9.052u {vdd} 14.05u {vdd} 14.052u 0)
rdn dn_src dn_r 1k
xdrv_dn dn dn_r vdd 0 sg13g2_buf_1

xctl clk rst_n up dn on2 on3 sel_up1 sel_up2 sel_up3 sel_dn2 sel_dn3 vdd 0 stage_count_cosim

* next-stage loads
xload_on2 on2_l on2 vdd 0 sg13g2_inv_1
xload_on3 on3_l on3 vdd 0 sg13g2_inv_1
xload_up1 sel_up1_l sel_up1 vdd 0 sg13g2_inv_1
xload_up2 sel_up2_l sel_up2 vdd 0 sg13g2_inv_1
xload_up3 sel_up3_l sel_up3 vdd 0 sg13g2_inv_1
xload_dn2 sel_dn2_l sel_dn2 vdd 0 sg13g2_inv_1
xload_dn3 sel_dn3_l sel_dn3 vdd 0 sg13g2_inv_1

.save v(vdd) v(on2) v(on3) v(sel_up1) v(sel_up2) v(sel_up3) v(sel_dn2) v(sel_dn3)

.control
set num_threads=1
tran 1n 18.5u

* count from on2 and on3 at each check time, read at the first time point at or after it
compose check_times values 0.1u 0.9u 1.9u 4.9u 6.9u 8.9u 14.9u 18.4u
let counts = check_times * 0 - 1
let select_errors = 0
let index = 0
while index lt length(check_times)
  let point = floor(mean(time lt check_times[index]) * length(time) + 0.5)
  if point lt length(time)
    let half = v(vdd)[point] / 2
    let count = 1 + (v(on2)[point] gt half) + (v(on3)[point] gt half)
    let counts[index] = count
    let up_code = 1 * (v(sel_up1)[point] gt half) + 2 * (v(sel_up2)[point] gt half) + 4 * (v(sel_up3)[point] gt half)
    let dn_code = 1 * (v(sel_dn2)[point] gt half) + 2 * (v(sel_dn3)[point] gt half)
    let select_errors = select_errors + (up_code ne 2 ^ (count - 1)) + (dn_code ne floor(2 ^ (count - 2)))
  end
  let index = index + 1
end

let count_before_first_clock = counts[0]
let count_during_reset = counts[1]
let count_after_reset = counts[2]
let count_after_dn = counts[3]
let count_after_short_dn = counts[4]
let count_after_up = counts[5]
let count_after_long_dn = counts[6]
let count_after_held_up = counts[7]
let up_pulse_caught = (counts[4] eq 2) & (counts[5] eq 3)

if vecmin(counts) lt 1
  echo "error: a count measurement failed"
else
  echo "count_before_first_clock = $&count_before_first_clock"
  echo "count_during_reset = $&count_during_reset"
  echo "count_after_reset = $&count_after_reset"
  echo "count_after_dn = $&count_after_dn"
  echo "count_after_short_dn = $&count_after_short_dn"
  echo "count_after_up = $&count_after_up"
  echo "up_pulse_caught = $&up_pulse_caught"
  echo "count_after_long_dn = $&count_after_long_dn"
  echo "count_after_held_up = $&count_after_held_up"
  echo "select_errors = $&select_errors"
end
.endc

.end
