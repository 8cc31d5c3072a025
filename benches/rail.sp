rail: control-rail current with the clock running, -18 dbm at count 1
.include $ROOT/benches/fixture.spice

venvelope envelope 0 {side_amplitude(-18)}
vdd vdd 0 pwl(0 0 0.5u {vdd})

.ic v(vout)=0.55 v(xh.n2)=0.55 v(xh.n1)=0.55
.ic v(xh.xcore.xcs1.1)=0.55 v(xh.xcore.xcs2.1)=0.55 v(xh.xcore.xcs3.1)=0.55

.control
set num_threads=1
save i(vdd) v(xh.on2) v(xh.on3)

* average over the last eight clock cycles, after the loop has reached count 1
tran 1n 14u 12u 40p
let charge = integ(-i(vdd))
let last = length(charge) - 1
let idd = charge[last] / (time[last] - time[0])
let count = 1 + (v(xh.on2)[last] gt 0.5) + (v(xh.on3)[last] gt 0.5)
echo "$&idd" > idd.txt
echo "final_count = $&count"
.endc
.end
