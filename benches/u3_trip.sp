u3 trip of the up comparator through the divider at count 3

vdd vdd 0 {vdd}
vref ref 0 {vref}

* 3 mV/us, slow against the comparator's delay
vout drive 0 pwl(0 3.2 2u 3.2 102u 3.5)
rout drive out 1k

* count-3 selects through standard cells
rhi vdd hi 10k
vlo lo_src 0 0
rlo lo_src lo 10k
xbh sel_hi hi vdd 0 sg13g2_buf_1
xbl sel_lo lo vdd 0 sg13g2_buf_1

xd out 0 sel_lo sel_lo sel_hi sel_lo sel_hi tap_up tap_dn sense_divider
xbias vdd 0 bias comparator_bias
xcu tap_up ref bias vdd 0 up comparator
xcd ref tap_dn bias vdd 0 down comparator
xlu y up vdd 0 sg13g2_inv_1
xld z down vdd 0 sg13g2_inv_1

* the bias core also has a zero-current dc solution, so the operating point is pointed at the running one
.nodeset v(bias)={vdd-0.45} v(xbias.bias_n)=0.25

.control
set num_threads=1
save out up vdd
tran 10n 102u
let half = v(vdd)[0]/2
let above = v(up) gt half
let trise = vecmin(time + (1 - above))
let u3 = vecmax(v(out)*(time le trise))
let late = trise gt 102u
let early = v(up)[0] gt half
if late + early gt 0
  let u3 = 0
end
echo "u3_v = $&u3"
.endc
.end
