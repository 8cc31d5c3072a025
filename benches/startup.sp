start-up of reset, comparators and divider on a rail ramp

.param tramp=1u
vrail rail 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vref}

* supply probes
vmpor rail vdd_por 0
vmbias rail vdd_bias 0
vmup rail vdd_up 0
vmdn rail vdd_dn 0

xpor vdd_por 0 rst_n por
xrst rst_b rst_n rail 0 sg13g2_inv_1

* count-3 selects from the rail
rhi rail hi 10k
rlo lo_src lo 10k
vlo lo_src 0 0
xbh sel_hi_b hi rail 0 sg13g2_buf_1
xbl sel_lo lo rail 0 sg13g2_buf_1
vmsel sel_hi_b sel_hi 0

* divider with out held at 0.6 V
vout drive 0 0.6
rout drive out 1k
xdiv out 0 sel_lo sel_lo sel_hi sel_lo sel_hi tap_up tap_dn sense_divider

* comparators and their shared bias as in the harvester
xbias vdd_bias 0 bias comparator_bias
xup tap_up ref bias vdd_up 0 up comparator
xdn ref tap_dn bias vdd_dn 0 dn comparator
xlup up_b up rail 0 sg13g2_inv_1
xldn dn_b dn rail 0 sg13g2_inv_1

.control
set num_threads=1
save rail rst_n i(vmpor) i(vmbias) i(vmup) i(vmdn) i(vmsel)
let worst = 0
let k = 0
compose stops values 30u 130u
foreach ramp fast slow
  if k gt 0
    alterparam tramp=100u
    reset
  end
  let tstop = stops[k]
  tran 5n $&tstop
  let rail_end = v(rail)[length(time)-1]
  let last = length(time) - 1
  let first = vecmax((time lt tstop - 5u)*vector(length(time)))

  * reset release and the 90% point of the rail
  let t90 = vecmax(time*(v(rail) lt 0.9*rail_end))
  let trel = vecmax(time*(v(rst_n) lt rail_end/2))
  set release_$ramp = "$&trel"

  * the bias core's and each comparator's supply current within 10% of its final value
  let ready = trel

  * reset must be seen low between 45% of the rail, below every corner's trip level, and its release
  let t45 = vecmax(time*(v(rail) lt 0.45*rail_end))
  let held = vecmax((time ge t45)*(time lt trel)*(rail_end - v(rst_n)))
  if held lt 0.8*rail_end
    let ready = tstop
  end
  foreach probe vmbias vmup vmdn
    let iend = mean(i($probe)[$&first,$&last])
    let off = abs(i($probe) - iend) gt 0.1*abs(iend)
    let tbias = vecmax(time*off)
    if tbias gt ready
      let ready = tbias
    end
  end
  let ready = (ready - t90)*1e6
  if ready lt 0
    let ready = 0
  end
  if ready gt worst
    let worst = ready
  end

  * rail current after start-up
  let itotal = i(vmpor) + i(vmbias) + i(vmup) + i(vmdn) + i(vmsel)
  let idd = mean(itotal[$&first,$&last])*1e6
  let icomp = i(vmbias) + i(vmup) + i(vmdn)
  let idd_comp = mean(icomp[$&first,$&last])*1e6
  let idd_por = mean(i(vmpor)[$&first,$&last])*1e9
  let k = k + 1
end

let rel_fast = $release_fast*1e6
let rel_slow = $release_slow*1e6
echo "ready_us = $&worst"
echo "rst_release_us_fast = $&rel_fast"
echo "rst_release_us_slow = $&rel_slow"
echo "idd_ua = $&idd"
echo "idd_comparators_ua = $&idd_comp"
echo "idd_por_na = $&idd_por"
.endc
.end
