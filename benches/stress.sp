stress: device voltages over input steps of -20, -3, -20 and -8 dbm, then -3 dbm with the clock stopped
.include $ROOT/benches/fixture.spice

.param t_high=8u t_back=13u t_mid=17u t_stop=22u t_last=22.5u t_edge=1n

* input steps: -20 to -3 dbm at count 1, back to -20, to -8, and -3 dbm once the clock has stopped
venvelope envelope_steps 0 pwl(0 {side_amplitude(-20)} {t_high} {side_amplitude(-20)}
+ {t_high + t_edge} {side_amplitude(-3)} {t_back} {side_amplitude(-3)}
+ {t_back + t_edge} {side_amplitude(-20)} {t_mid} {side_amplitude(-20)}
+ {t_mid + t_edge} {side_amplitude(-8)})
* the last step is a smooth 10 ns rise with no breakpoint: with a 1 ns ramp there, once the clock
* had stopped, slow_cold and fast_hot ended with 'timestep too small' at t_last
benvelope envelope 0 v = v(envelope_steps)
+ + ({side_amplitude(-3)} - {side_amplitude(-8)}) * 0.5 * (1 + tanh((time - {t_last}) / 2.5n))
vdd vdd 0 pwl(0 0 0.5u {vdd})

* 4 mhz clock with real edges, 104 whole pulses, the last falling at t_stop; a fractional count
* cut the last fall short at t_stop with a sub-nanosecond edge
vclock clock 0 pulse(0 {vdd} 125n 2n 2n 123n 250n {floor(t_stop / 250n + 0.5)})
rclock clock clk 1k

.ic v(vout)=0.45 v(xh.n2)=0.45 v(xh.n1)=0.45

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

* the whole sequence in one transient, because d_cosim runs once a session;
* the first microsecond leaves the precharge out
tran 10n 25u 1u 40p
.endc

* probes written by make probes
.include $ROOT/build/probes/stress.spice

.control
echo "stress worst at $vmax_at at $vmax_time us"
echo "junction worst at $junction_at at $junction_time us"
echo "forward bias worst at $forward_at at $forward_time us"
echo "vmax_v = $vmax"
echo "junction_v = $junction"
echo "forward_v = $forward"
.endc
.end
