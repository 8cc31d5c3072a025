rail: control-rail current with the clock running, -8 dbm at count 3
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/clock.spice

* count 3 runs every on-pump of both stages, the largest pump load on the rail
venvelope envelope 0 {side_amplitude(-8)}
vdd vdd 0 pwl(0 0 0.5u {vdd})

.ic v(vout)=2.3 v(xh.n2)=1.56 v(xh.n1)=0.83

.control
set num_threads=1
save i(vdd) v(xh.sel_up1) v(xh.sel_up3)

* average over the last eight clock cycles, after the reset has been released
tran 1n 5u 3u 40p
let charge = integ(-i(vdd))
let last = length(charge) - 1
let idd = charge[last] / (time[last] - time[0])
let count = 1 + (v(xh.sel_up1)[last] lt 0.5) + (v(xh.sel_up3)[last] gt 0.5)
echo "$&idd" > idd.txt
echo "final_count = $&count"
.endc
.end
