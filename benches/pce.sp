pce: load power over available power, closed loop at one input level
.include $ROOT/benches/fixture.spice

.param pin_dbm=-8
.func output_guess(p) {min(sqrt(0.27 * 1e-3 * pow(10, p / 10) * 100e3), 3.0)}

venvelope envelope 0 {side_amplitude(pin_dbm)}
vdd vdd 0 pwl(0 0 0.5u {vdd})

* storage precharged near the expected level, split as at count 3 out of reset
* the storage capacitors' inner plates too, or the precharge is lost at t=0
.param guess={output_guess(pin_dbm)}
.ic v(vout)={guess} v(xh.n2)={2 * guess / 3} v(xh.n1)={guess / 3}
.ic v(xh.xcore.xcs3.1)={guess} v(xh.xcore.xcs2.1)={2 * guess / 3} v(xh.xcore.xcs1.1)={guess / 3}

.control
set num_threads=1
save v(vout) v(xh.on2) v(xh.on3)
tran 10n 10u 9u 40p
wrdata output.txt v(vout)
let last = length(v(vout)) - 1
let count = 1 + (v(xh.on2)[last] gt 0.5) + (v(xh.on3)[last] gt 0.5)
echo "final_count = $&count"
.endc
.end
