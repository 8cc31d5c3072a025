stage-count controller through d_cosim: reset, dn dwell, short up pulse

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

xctl clk rst_n up dn sel_up1 sel_up2 sel_up3 on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b vdd 0
+ stage_count_cosim

* next-stage loads
xload_up1 sel_up1_l sel_up1 vdd 0 sg13g2_inv_1
xload_up2 sel_up2_l sel_up2 vdd 0 sg13g2_inv_1
xload_up3 sel_up3_l sel_up3 vdd 0 sg13g2_inv_1
* 10 fF: a driver's flying capacitor
con2_a on2_a 0 10f
con2_b on2_b 0 10f
cby2_a by2_a 0 10f
cby2_b by2_b 0 10f
con3_a on3_a 0 10f
con3_b on3_b 0 10f
cby3_a by3_a 0 10f
cby3_b by3_b 0 10f

.save v(vdd) v(clk) v(sel_up1) v(sel_up2) v(sel_up3) v(on2_a) v(on2_b) v(by2_a) v(by2_b)
+ v(on3_a) v(on3_b) v(by3_a) v(by3_b)

.control
set num_threads=1
tran 1n 18.5u

* count from the one-hot selects at each check time, read at the first time point at or after it
* the last three fall in the clock's low half, for the pump phases
compose check_times values 0.1u 0.9u 1.9u 4.9u 6.9u 8.9u 14.9u 18.4u 1.05u 8.8u 18.3u
let counts = check_times * 0 - 1
let select_errors = 0
let phase_errors = 0
let index = 0
while index lt length(check_times)
  let point = floor(mean(time lt check_times[index]) * length(time) + 0.5)
  if point lt length(time)
    let half = v(vdd)[point] / 2
    let one = v(sel_up1)[point] gt half
    let two = v(sel_up2)[point] gt half
    let three = v(sel_up3)[point] gt half
    let count = one + 2 * two + 3 * three
    let select_errors = select_errors + ((one + two + three) ne 1)
    let counts[index] = count
    let high = v(clk)[point] gt half
    let on2 = two + three
    let phase_code = (v(on2_a)[point] gt half) + 2 * (v(on2_b)[point] gt half) + 4 * (v(by2_a)[point] gt half)
    let phase_code = phase_code + 8 * (v(by2_b)[point] gt half) + 16 * (v(on3_a)[point] gt half)
    let phase_code = phase_code + 32 * (v(on3_b)[point] gt half) + 64 * (v(by3_a)[point] gt half)
    let phase_code = phase_code + 128 * (v(by3_b)[point] gt half)
    let want = on2 * high + 2 * on2 * (1 - high) + 4 * (1 - on2) * high + 8 * (1 - on2) * (1 - high)
    let want = want + 16 * three * high + 32 * three * (1 - high) + 64 * (1 - three) * high
    let want = want + 128 * (1 - three) * (1 - high)
    let phase_errors = phase_errors + (phase_code ne want)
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
  echo "phase_errors = $&phase_errors"
end
.endc

.end
