rail_down: -3 dbm with the control rail held at 0 V
.include $ROOT/benches/fixture.spice

venvelope envelope 0 pwl(0 0 1u {side_amplitude(-3)})
vdd vdd 0 0

* the clock's swing follows the rail
vclock clock_run 0 pulse(0 1 125n 2n 2n 123n 250n)
bclock clock 0 v = v(clock_run) * v(vdd)
rclock clock clk 1k

.control
set num_threads=1
set vmax = 0
set junction = 0
set forward = 0
set vmax_at = none
set junction_at = none
set forward_at = none
set vmax_time = none
set junction_time = none
set forward_time = none
tran 10n 20u 0 40p
.endc

* probes written by make probes
.include $ROOT/build/probes/rail_down.spice

.control
let vout_end = v(vout)[length(v(vout)) - 1]
echo "stress worst at $vmax_at at $vmax_time us"
echo "junction worst at $junction_at at $junction_time us"
echo "forward bias worst at $forward_at at $forward_time us"
echo "vout_end_v = $&vout_end"
echo "vmax_v = $vmax"
echo "junction_v = $junction"
echo "forward_v = $forward"
.endc
.end
