sensitivity_trace: the sensitivity run with the count, the stage nodes and the shunt drive recorded
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/clock.spice

.param pin_dbm=-13

venvelope envelope 0 {side_amplitude(pin_dbm)}
vdd vdd 0 pwl(0 0 0.5u {vdd})

.control
set num_threads=1
save v(vout) v(vdd) v(xh.n1) v(xh.n2) v(xh.up) v(xh.dn) v(xh.sel_up1) v(xh.sel_up3)
tran 10n 20u 0 40p
linearize v(vout) v(vdd) v(xh.n1) v(xh.n2) v(xh.up) v(xh.dn) v(xh.sel_up1) v(xh.sel_up3)
wrdata trace.txt v(vout) v(xh.n1) v(xh.n2) v(xh.up) v(xh.dn) v(xh.sel_up1) v(xh.sel_up3)
let last = length(v(vout)) - 1
let count = 1 + (v(xh.sel_up1)[last] lt 0.5) + (v(xh.sel_up3)[last] gt 0.5)
echo "final_count = $&count"
.endc
.end
