sensitivity: output across 100 kohm from rest at one input level
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/clock.spice

.param pin_dbm=-13

venvelope envelope 0 {side_amplitude(pin_dbm)}
vdd vdd 0 pwl(0 0 0.5u {vdd})

.control
set num_threads=1
save v(vout) v(xh.sel_up1) v(xh.sel_up3)
* the record holds one count-2 output time constant and the microsecond of averages
tran 10n 10u 7u 40p
wrdata output.txt v(vout)
let last = length(v(vout)) - 1
let count = 1 + (v(xh.sel_up1)[last] lt 0.5) + (v(xh.sel_up3)[last] gt 0.5)
echo "final_count = $&count"
.endc
.end
