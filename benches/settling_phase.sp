settling_phase: stage count over a 10 db step down and back up, with the steps moved against the clock
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/clock.spice

* phase delays both steps by that fraction of a clock period; at 0 they fall on a falling clock edge,
* as in the function bench
.param phase=0 p_high=-8 p_low=-18 t_first=4.5u dwell=9.5u t_edge=1n
.param t_down={t_first+phase*250n} t_up={t_down+dwell} t_end={t_up+dwell}
.csparam t_down={t_down}
.csparam t_up={t_up}
.csparam t_end={t_end}

* input power steps
venvelope envelope 0 pwl(0 {side_amplitude(p_high)} {t_down} {side_amplitude(p_high)}
+ {t_down + t_edge} {side_amplitude(p_low)} {t_up} {side_amplitude(p_low)}
+ {t_up + t_edge} {side_amplitude(p_high)})

* rail up at once, the reset comes from the por
vdd vdd 0 pwl(0 0 0.5u {vdd})

* storage precharged near the -8 dbm level of count 3, the count out of reset, so the first step
* can come as soon as the controller runs
.ic v(vout)=2.4 v(xh.n2)=1.63 v(xh.n1)=0.86

.control
set num_threads=1
save v(vout) v(vdd) v(xh.sel_up1) v(xh.sel_up3)
tran 10n $&t_end 0 40p
wrdata output.txt v(vout)
linearize v(vdd) v(xh.sel_up1) v(xh.sel_up3)

* stage_on[2] is the complement of the count-1 select
let on2 = v(vdd) - v(xh.sel_up1)
let on3 = v(xh.sel_up3)
wrdata counts.txt on2 on3
echo "step_down_s = $&t_down"
echo "step_up_s = $&t_up"
.endc
.end
