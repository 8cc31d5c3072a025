comparator trip points through the divider source impedance

vdd vdd 0 {vdd}
vref inn 0 {vref}

* count-3 up tap: 2.0 Mohm thevenin with the string's 0.5 pF
vramp ramp 0 pwl(0 {vref-0.03} 40u {vref+0.03} 80u {vref-0.03})
rth ramp inp 2.0meg
cth ramp inp 0.5p

xbias vdd 0 bias comparator_bias
xc inp inn bias vdd 0 outp comparator
xload y outp vdd 0 sg13g2_inv_1

.control
set num_threads=1
save inp outp inn
tran 10n 80u
wrdata trip.txt v(inp) v(outp) v(inn)
.endc
.end
