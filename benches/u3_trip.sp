u3 trip of the up comparator through the divider at count 3
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vref ref 0 {vref}
vout drive 0 pwl(0 3.15 2u 3.15 32u 3.55)
rout drive out 1k

* count-3 selects through standard cells
vhi hi_src 0 pwl(0 0 0.2u {vdd})
rhi hi_src hi 10k
vlo lo 0 0
xbh sel_hi hi vdd 0 sg13g2_buf_1
xbl sel_lo lo vdd 0 sg13g2_buf_1

xd out 0 sel_lo sel_lo sel_hi sel_lo sel_hi tap_up tap_dn sense_divider
xcu tap_up ref vdd 0 up comparator
xcd ref tap_dn vdd 0 down comparator
xload y up vdd 0 sg13g2_inv_1

.control
set num_threads=1
save out up vdd
tran 10n 32u
meas tran rail find v(vdd) at=1u
let half = rail/2
let u3 = -1
meas tran u3 find v(out) when v(up)=$&half rise=1
echo "u3_v = $&u3"
.endc
.end
