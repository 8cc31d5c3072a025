core: rectifier core alone at a held stage count
.include $ROOT/benches/source.spice
.include $ROOT/benches/clock.spice

.param pin_dbm=-8 count=3
* 32% into 100 kohm, held under the shunt level at count 3
.param guess={min(sqrt(0.32 * 1e-3 * pow(10, pin_dbm / 10) * 100e3), 3.25)}

venvelope envelope 0 {side_amplitude(pin_dbm)}
vddl vdd 0 {vdd}

* count held through kit cells: the enables gate the clock into the pump phases
vcount2 count2_src 0 {count >= 2 ? vdd : 0}
vcount3 count3_src 0 {count >= 3 ? vdd : 0}
rcount2 count2_src count2 1k
rcount3 count3_src count3 1k
xcount2_n count2_n count2 vdd 0 sg13g2_inv_1
xcount3_n count3_n count3 vdd 0 sg13g2_inv_1
xclock_n clock_n clk vdd 0 sg13g2_inv_1
xclock_p clock_p clock_n vdd 0 sg13g2_inv_1
xon2_a on2_a_n count2 clock_p vdd 0 sg13g2_nand2_1
xon2_b on2_b_n count2 clock_n vdd 0 sg13g2_nand2_1
xby2_a by2_a_n count2_n clock_p vdd 0 sg13g2_nand2_1
xby2_b by2_b_n count2_n clock_n vdd 0 sg13g2_nand2_1
xon3_a on3_a_n count3 clock_p vdd 0 sg13g2_nand2_1
xon3_b on3_b_n count3 clock_n vdd 0 sg13g2_nand2_1
xby3_a by3_a_n count3_n clock_p vdd 0 sg13g2_nand2_1
xby3_b by3_b_n count3_n clock_n vdd 0 sg13g2_nand2_1
xon2_a_p on2_a on2_a_n vdd 0 sg13g2_inv_1
xon2_b_p on2_b on2_b_n vdd 0 sg13g2_inv_1
xby2_a_p by2_a by2_a_n vdd 0 sg13g2_inv_1
xby2_b_p by2_b by2_b_n vdd 0 sg13g2_inv_1
xon3_a_p on3_a on3_a_n vdd 0 sg13g2_inv_1
xon3_b_p on3_b on3_b_n vdd 0 sg13g2_inv_1
xby3_a_p by3_a by3_a_n vdd 0 sg13g2_inv_1
xby3_b_p by3_b by3_b_n vdd 0 sg13g2_inv_1

* shunts held off by a kit cell
xshunt shunt vdd vdd 0 sg13g2_inv_1

* core and load
xcore rfp rfn vout n1 n2 shunt shunt on2_a on2_b by2_a by2_b on3_a on3_b by3_a by3_b 0 rectifier_core
rload vout 0 100k

* storage precharged near the settled split of the count
.ic v(vout)={guess} v(n2)={count == 3 ? 0.68 * guess : guess} v(n1)={count == 1 ? guess : 0.36 * guess * 3 / count}

.control
set num_threads=1
save v(vout) v(n1) v(n2)
tran 10n 4u 2u 40p
wrdata output.txt v(vout)
.endc
.end
