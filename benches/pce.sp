pce: load power over available power, closed loop at one input level
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/clock.spice

.param pin_dbm=-8
* 32% into 100 kohm, held at 3.25 V where count 3 meets its shunt
.func output_guess(p) {min(sqrt(0.32 * 1e-3 * pow(10, p / 10) * 100e3), 3.25)}

venvelope envelope 0 {side_amplitude(pin_dbm)}
vdd vdd 0 pwl(0 0 0.5u {vdd})

* storage precharged near the expected level, split as the settled count 3 splits it
.param guess={output_guess(pin_dbm)}
.ic v(vout)={guess} v(xh.n2)={0.68 * guess} v(xh.n1)={0.36 * guess}

.control
set num_threads=1
save v(vout) v(xh.sel_up1) v(xh.sel_up3)
* the record holds one output time constant and the microsecond of averages
tran 10n 5u 3u 40p
wrdata output.txt v(vout)
let last = length(v(vout)) - 1
let count = 1 + (v(xh.sel_up1)[last] lt 0.5) + (v(xh.sel_up3)[last] gt 0.5)
echo "final_count = $&count"
.endc
.end
