comparator trip points through the divider source impedance
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vref inn 0 {vref}

* count-3 up tap: 2.0 Mohm thevenin with the string's 0.5 pF
vramp ramp 0 pwl(0 {vref-0.03} 40u {vref+0.03} 80u {vref-0.03})
rth ramp inp 2.0meg
cth ramp inp 0.5p

xc inp inn vdd 0 outp comparator
xload y outp vdd 0 sg13g2_inv_1

.control
set num_threads=1
save inp outp inn
tran 10n 80u
wrdata trip.txt v(inp) v(outp) v(inn)
.endc
.end
