sensitivity: output across 100 kohm from rest at one input level
.include $ROOT/benches/fixture.spice

.param pin_dbm=-13

venvelope envelope 0 {side_amplitude(pin_dbm)}
vdd vdd 0 pwl(0 0 0.5u {vdd})

.control
set num_threads=1
save v(vout) v(xh.on2) v(xh.on3)
tran 10n 20u 19u 40p
wrdata output.txt v(vout)
let last = length(v(vout)) - 1
let count = 1 + (v(xh.on2)[last] gt 0.5) + (v(xh.on3)[last] gt 0.5)
echo "final_count = $&count"
.endc
.end
