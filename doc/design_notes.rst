Design notes
============

Each entry is a design failure met while building the circuit, with its cause and the fix that the design now carries.

Sense divider with switched bottom legs
---------------------------------------

The first divider switched extra bottom legs in parallel to change the ratio. Adding a leg can only lower a tap, but count 3 needs the lowest ratio of all, so the count-3 ratio could not be the bare string as the plan wanted, and shorting segments above the tap would put 2.6 V across a switch. The first fix tried, a leg held on through a 30 MOhm pull-up, also settled too slowly (5.1 us against 0.1 us). The divider was redrawn as one string that is never switched, with a tap at each threshold ratio and NMOS multiplexers choosing the comparator inputs. No tap then exceeds a third of the output, and the compensation capacitors see a fixed string.

Comparator trip points lost to kickback
---------------------------------------

The first trip-point measurement judged the ramp direction from neighbouring samples. Charge kicked back through the input gate makes the input dip as the output flips, so 6 of 30 samples showed no rising trip. The record is now split at the top of the ramp, and a test covers a kicked waveform.

Comparator start-up branch
--------------------------

A long PMOS pull-up on the start-up node drew 130 to 290 nA, a quarter of the comparator budget. The start-up node is now kicked by a 54 fF cap_cmim to the rail and cleared by a bias mirror, so it draws no static current.

Controller reset missed at time zero
------------------------------------

Under d_cosim the controller showed count 1 for the first 125 ns. The reset was already low before Icarus started its processes, so the `negedge rst_n` event never came. The reset now reaches the flip-flops through a net `reset = ~rst_n` with `posedge reset`, and the up latch is held set during reset. Count 3 appears 1.7 ns into the run.

Divider taps above a third of the output
----------------------------------------

The single-string divider puts the D2 tap at 0.49 of the output, about 1.7 V at 3.5 V, so its multiplexer switch would see more than 1.32 V. A separate D2 string with a clamp was tried first, but the clamp's stored charge made D2 read low for about 20 us after count 3, enough for a false removal. The D2 tap now reaches its switch through a thick-oxide cascode whose gate is at the rail whenever sel_dn2 or sel_dn3 is high. A thin-oxide cascode had let its floating source creep to 1.42 V at fast_hot.

Down tap at count 1
-------------------

Tying tap_dn to the out/3 tap at count 1 reads below vref whenever the output is under 0.9 V, so the down comparator would ask for a removal that the controller can only ignore. At count 1, sel_up1 now lifts tap_dn towards the rail through a two-device stack.

Divider compensation and the rhigh substrate capacitance
-------------------------------------------------------

Capacitors in inverse ratio to the segment resistances alone left the taps off by tens of percent after a step, because the kit models the rhigh's capacitance to substrate (about 16 fF per MOhm at each end). Each capacitor now also carries the substrate and tap charge below it, c = (tau + R q) / r.

Leakage between taps at fast_hot
--------------------------------

A pull-down on tap_dn drew current from the D3 tap and moved U3 by -7.6% at fast_hot, and wide multiplexer switches leaked nanoamperes between taps. The pull-down was removed, the count-1 lift became a two-device stack, and the multiplexer switches are 0.15/2 um.

Power-on reset detector
-----------------------

The first detector used thin-oxide thresholds, which were too low and spread too widely, and its leak device drew 4.6 to 24 uA. At fast_hot a second version latched as released at about 0.05 V of rail, because leakage settled the loop through the latch the wrong way. The detector is now a thick-oxide NMOS on a divider at 0.78 of the rail. Its trip node starts low and only the mirror current lifts it, and the inverters are sized PMOS-strong so their power-up state holds from about 0.1 V. Once released, the divider and detector are switched off.

Upper stage that never started
------------------------------

A stage brought in by opening its bypass starts with top equal to bot, so isolation switches gated only by top and bot stay off and the stage gets no RF. In a count-2 run from rest the load then pulled n2 about 0.27 V below n1 through the body diodes. Each switched stage now has a second switch_driver on `on`, riding on bot, that drives a 4 um NMOS beside each isolation switch. It drops out with reset, clock or rail, and then the stage-held isolation gates keep an active stage connected.

Precharge lost at t=0
---------------------

The kit's cap_cmim has an internal node behind 55 mOhm, so an .ic on a storage node alone was pulled back at t=0 and the output started at -1.7 V. Every bench now sets the inner plates of the storage capacitors as well.

Match centred off resonance
---------------------------

The first match (120 nH a side) resonated the estimated input capacitance, not the 0.174 pF measured at count 2. With 87 nH and a 0.13 pF trim, the output at -13 dBm rose from 1.085 to 1.278 V and count 3 at -8 dBm reached 29% PCE.

Shunt too strong
----------------

The first stage shunt at 6 um sank 1.36 mA, far past the rectifier current it must hold. At 2.5 um it sinks 0.50 mA.

Thresholds from the first tables
--------------------------------

The plan's thresholds (U1 0.9 V, U2 2.1 V, D2 0.65 V, D3 1.4 V) put two stable counts at -13 and -8 dBm once the core's outputs were known (count 1 at -13 dBm settles near 0.8 V, below U1, and count 2 at -8 dBm at 1.75 V, below U2). They were replaced by U1 0.66 V, U2 1.5 V, D2 0.61 V and D3 1.3 V, so that at -18, -13, -8 and -3 dBm the count below settles above its up threshold and the count above below its down threshold, each by about 10%.

Gear integration damping the RF drive
-------------------------------------

At reltol=1e-3 with no step limit, ngspice took about 13 steps per RF period, and gear integration damped the 915 MHz drive enough to read the output 45% low (1.18 V against 2.15 V for count 3 at -8 dBm on the core alone). The closed-loop harvester then settled one count low at -8 dBm and at -13 dBm. Trapezoidal integration with steps of 40 ps or less gives 2.16 V on the same run, within 0.5% of a reltol=1e-4 gear run at 20 ps, at about a third of its CPU time. Every whole-circuit bench now runs that way.

Time steps cut by the d_cosim bridges
-------------------------------------

With XSPICE devices in the circuit, ngspice lowers trtol from 7 to 1, which doubled the number of time points of the whole circuit (19470 against 9660 over its first 0.3 us at typical). The configuration sets `xtrtol` back to 7, the analog default.

Stress transient stopped before the -3 dBm step
-----------------------------------------------

Under trapezoidal integration the first stress bench stopped with "timestep too small" near 8.1 us at every corner, while the loop was removing stages at -20 dBm. Nodes that lose every conducting path once their devices turn off (the shunt level shifters' cascode nodes, the divider's unselected cascode sources and lift node, idle pump plates) drift on leakage and ring under the trapezoidal rule. Each of them now has a DC path: rhigh keepers on the level shifters' cascode nodes, a held source and a lower-tap gate on every unselected divider cascode, and plate keepers in the switch drivers. The deck's second transient, for the clock-stopped case, could never run either, because d_cosim's Icarus process runs once a session. The whole sequence is now one transient, and the bench clock is held low from 26 us by a behavioural source in the bench.

Match recentred on the large-signal admittance
----------------------------------------------

The first match was centred on the core's small-signal admittance at count 2 and 1 V out, a state that the circuit never runs in. The block bench ``loss_budget`` drives the core at a fixed count through the fixture's source and match, starts it near its settled state and splits the available power over the last microsecond into the reflected part, the inductor loss, the power into the core and the load power. Only the -3 dBm points passed the 0.2% settling test (drift column), so the other figures may read a few percent low. It also gives the fundamental input admittance at the core's pins. With 87 nH a side and the 0.13 pF trim the core presents 10.8 to 12.2 kOhm in parallel with 0.17 to 0.18 pF at count 2 and -13 dBm (typical and fast_hot), but 4.5 to 4.7 kOhm in parallel with 0.21 to 0.22 pF at count 3 and -3 dBm at every corner, trim included. The capacitance rises with drive as much as it changes with the count, so the old centre reflected 38 to 45% of the power at -3 dBm and left 17.0 to 17.5% PCE there at every corner, while -13 dBm had 23 to 27% of output margin at typical and fast_hot.

The match is now 72 nH a side (Q of 30) with a 0.15 pF trim (``XCtrim``, 10 um square). This centre lies between the two states. It lowers the reflection at -3 dBm to 17 to 27% and lifts the PCE there to 20.2 to 21.0%, and it costs -13 dBm about 9% of its output at fast_hot (1.23 to 1.12 V), which is still 12% over 1.0 V. A smaller trim would move more margin to -3 dBm. A linear model of the measured admittances says that -13 dBm at fast_hot then loses about 0.05 V for every 5 fF while -3 dBm gains under a point. The same model overstated the gain of the move to 72 nH by about a factor of two (25.1% predicted at typical and -3 dBm, 21.0% simulated), because the rectifier's own efficiency there fell from 37 to 33% as its drive rose. A smaller trim has not been simulated. With the first cut's switches the price of this centre was paid at slow_cold, where count 2 at -13 dBm presented about 21 kOhm against the 7 kOhm that 72 nH transforms to the source. With the PMOS assists in place count 2 presents 13 kOhm there and reflects 1.5% (last table), so the match no longer limits that point on the core bench. The closed loop there still falls short of 1.0 V, for the reason traced in a later note, and fast_hot keeps 0.27 points of PCE at -3 dBm.

The block bench ``loss_budget`` (schematic, reltol=1e-4, gear, 20 ps steps) gave these figures, as shares of the available power over the last microsecond. These runs were made with the first cut's isolation switches, before the PMOS assists of the next note were added, and only the three typical points have been rerun on the present core (last table). Input R and C are the parallel equivalent of the differential fundamental at the core's pins, trim included.

.. list-table::
   :header-rows: 1

   * - corner
     - level (dBm)
     - count
     - match
     - output (V)
     - drift (%)
     - reflected (%)
     - inductors (%)
     - into core (%)
     - PCE (%)
     - input R (kOhm)
     - input C (pF)
   * - tt
     - -13
     - 2
     - 87 nH, 0.13 pF
     - 1.274
     - 4.76
     - 2.5
     - 29.1
     - 68.0
     - 32.4
     - 12.21
     - 0.178
   * - tt
     - -13
     - 2
     - 72 nH, 0.15 pF
     - 1.229
     - 5.30
     - 8.6
     - 27.8
     - 63.3
     - 30.2
     - 12.60
     - 0.195
   * - tt
     - -8
     - 3
     - 87 nH, 0.13 pF
     - 2.145
     - 2.75
     - 25.1
     - 15.4
     - 59.3
     - 29.0
     - 6.04
     - 0.195
   * - tt
     - -8
     - 3
     - 72 nH, 0.15 pF
     - 2.367
     - 2.19
     - 5.9
     - 18.5
     - 75.5
     - 35.4
     - 5.61
     - 0.216
   * - tt
     - -3
     - 3
     - 87 nH, 0.13 pF
     - 2.960
     - 0.28
     - 41.7
     - 11.3
     - 46.8
     - 17.5
     - 4.67
     - 0.213
   * - tt
     - -3
     - 3
     - 72 nH, 0.15 pF
     - 3.243
     - 0.15
     - 21.8
     - 14.5
     - 63.5
     - 21.0
     - 4.29
     - 0.238
   * - slow_cold
     - -13
     - 2
     - 87 nH, 0.13 pF
     - 0.833
     - 13.91
     - 21.8
     - 35.6
     - 42.2
     - 13.9
     - 21.33
     - 0.189
   * - slow_cold
     - -13
     - 2
     - 72 nH, 0.15 pF
     - 0.909
     - 8.25
     - 5.8
     - 42.4
     - 51.3
     - 16.5
     - 20.82
     - 0.208
   * - slow_cold
     - -8
     - 3
     - 87 nH, 0.13 pF
     - 1.607
     - 6.18
     - 33.9
     - 17.1
     - 48.9
     - 16.3
     - 7.56
     - 0.203
   * - slow_cold
     - -8
     - 3
     - 72 nH, 0.15 pF
     - 1.812
     - 11.08
     - 9.6
     - 22.1
     - 68.0
     - 20.7
     - 6.94
     - 0.225
   * - slow_cold
     - -3
     - 3
     - 87 nH, 0.13 pF
     - 2.923
     - 0.57
     - 44.9
     - 10.8
     - 44.2
     - 17.0
     - 4.55
     - 0.216
   * - slow_cold
     - -3
     - 3
     - 72 nH, 0.15 pF
     - 3.226
     - 0.16
     - 26.6
     - 14.0
     - 59.1
     - 20.8
     - 4.24
     - 0.244
   * - fast_hot
     - -13
     - 2
     - 87 nH, 0.13 pF
     - 1.231
     - -1.26
     - 2.9
     - 24.5
     - 72.3
     - 30.2
     - 10.80
     - 0.168
   * - fast_hot
     - -13
     - 2
     - 72 nH, 0.15 pF
     - 1.122
     - 1.32
     - 25.7
     - 20.2
     - 53.9
     - 25.1
     - 12.28
     - 0.182
   * - fast_hot
     - -8
     - 3
     - 87 nH, 0.13 pF
     - 2.191
     - 0.76
     - 20.3
     - 15.6
     - 63.9
     - 30.3
     - 5.99
     - 0.190
   * - fast_hot
     - -8
     - 3
     - 72 nH, 0.15 pF
     - 2.340
     - 0.79
     - 4.2
     - 17.8
     - 77.7
     - 34.6
     - 5.64
     - 0.209
   * - fast_hot
     - -3
     - 3
     - 87 nH, 0.13 pF
     - 2.918
     - 0.12
     - 37.8
     - 11.5
     - 50.5
     - 17.0
     - 4.60
     - 0.208
   * - fast_hot
     - -3
     - 3
     - 72 nH, 0.15 pF
     - 3.185
     - 0.09
     - 17.2
     - 14.4
     - 68.1
     - 20.2
     - 4.23
     - 0.230

The trim is shared by every count, so the count-to-count step in input capacitance is unchanged. The ``core_admittance`` bench at typical now reads 0.183, 0.191 and 0.204 pF at counts 1, 2 and 3, each 17 fF above the figures with the first trim, so neighbouring counts still differ by 8 and 13 fF. The CCDD widths and the coupling capacitors are unchanged. At -3 dBm the rectifier itself now takes 38 to 48% of the available power, so the remaining -3 dBm margin lies in the rectifier and not in the match.

The bench starts the storage, the coupling capacitors, the switch gates and the shunt level shifters at their settled voltages, and judges the drift of the output over the last time constant (100 kOhm times the storage in series, 2.6 us at count 2 and 1.5 us at count 3). Even so, every run starts with a sag of 2 to 11% that recovers within about 1.3 us, and its cause is not found yet. With the new match the -3 dBm points pass the 0.2% test at every corner. The others do not, and their last-microsecond figures read up to 2% of output below the value extrapolated from the end of the run at typical and fast_hot. The slow_cold points at -13 and -8 dBm are further from settled, because the upper stages barely conduct there (n2 ends above the output at -8 dBm).

The nine points were rerun on the present core (``loss_budget``, 72 nH and 0.15 pF, PMOS assists and the assist-gate keeper in place, schematic, reltol=1e-4, gear, 20 ps), twice: first from the starts of the earlier runs, then from the settled values that the first runs extrapolated, with 1.5 us added before the last time constant so that the drift is judged after the start-up sag. Only fast_hot at -3 dBm passes the 0.2% drift test, because the sag recovers more slowly than 1.5 us. But the last-microsecond output now lies within 0.4% of the value extrapolated from the end of the run at typical and fast_hot (under 1% of PCE), and within 0.6 to 2.0% at slow_cold, against up to about 15% low in the earlier runs. The divider takes 0.45% of the load current by its 22 MOhm string, so it and the idle shunts take under 0.5% of the load power and are left out of the table.

.. list-table::
   :header-rows: 1

   * - corner
     - level (dBm)
     - count
     - output (V)
     - extrapolated output (V)
     - drift (%)
     - reflected (%)
     - inductors (%)
     - lost in the rectifier (%)
     - PCE (%)
     - input R (kOhm)
     - input C (pF)
   * - tt
     - -13
     - 2
     - 1.302
     - 1.304
     - 2.0
     - 6.7
     - 29.5
     - 29.6
     - 33.8
     - 13.11
     - 0.197
   * - tt
     - -8
     - 3
     - 2.421
     - 2.429
     - 1.7
     - 6.1
     - 19.4
     - 37.3
     - 37.0
     - 5.89
     - 0.218
   * - tt
     - -3
     - 3
     - 3.233
     - 3.244
     - 0.5
     - 21.3
     - 14.3
     - 43.3
     - 20.9
     - 4.22
     - 0.237
   * - slow_cold
     - -13
     - 2
     - 1.277
     - 1.301
     - 7.4
     - 2.0
     - 35.5
     - 29.5
     - 32.5
     - 14.17
     - 0.210
   * - slow_cold
     - -8
     - 3
     - 2.306
     - 2.353
     - 7.4
     - 11.4
     - 19.5
     - 35.3
     - 33.6
     - 5.93
     - 0.226
   * - slow_cold
     - -3
     - 3
     - 3.230
     - 3.249
     - 1.5
     - 26.0
     - 14.0
     - 38.9
     - 20.8
     - 4.20
     - 0.243
   * - fast_hot
     - -13
     - 2
     - 1.121
     - 1.125
     - 0.7
     - 23.2
     - 20.2
     - 31.4
     - 25.1
     - 11.60
     - 0.183
   * - fast_hot
     - -8
     - 3
     - 2.343
     - 2.347
     - 0.5
     - 4.2
     - 17.9
     - 43.0
     - 34.6
     - 5.65
     - 0.209
   * - fast_hot
     - -3
     - 3
     - 3.150
     - 3.152
     - 0.1
     - 16.9
     - 14.0
     - 49.0
     - 19.8
     - 4.11
     - 0.229

The -3 dBm points lose 17 to 26% of the power by reflection and 39 to 49% in the rectifier, and -13 dBm loses 20 to 36% in the inductors, where the Q of 30 costs most at the higher input resistance of count 2. The centre stays where it is. Moving it toward count 3 at -3 dBm would cut the reflection there, where pce_m3 has 0.04 points of margin at fast_hot, but would raise it at -13 dBm, where fast_hot already reflects 23% and the sensitivity row has 13% of margin (1.129 V); the match is revisited on the extracted core.

Controller boundary cells
-------------------------

Buffering every controller port with sg13g2_buf_1 cost 44 transistors, a quarter of the whole circuit's simulation time. The ports now go through sg13g2_inv_1, and the bridges invert in the digital domain so that every port keeps its sense. The controller's sel_dn outputs equal sel_up[3:2], and stage_on is read back from the selects, so those outputs stay digital and need no cell.

Clock gating in every switch driver
-----------------------------------

Each of the four switch drivers gated the 4 MHz clock with its own enable in 12 rail-domain transistors. The gating is logic, so it moved into the controller, which now outputs a pair of pump phases for every driver (stage_on and clk, stage_on and not clk, and the same for the bypass). A driver is then only its pump on the switch's source node, and a stopped clock stops every pump.

Isolation switches at low stage voltage
---------------------------------------

At slow_cold the upper stages run at 0.36 V (count 2, -13 dBm) to 0.54 V (count 3, -8 dBm). Their isolation transmission gates are gated by the stage's own nodes, so the PMOS half barely turns on, and the pumped NMOS assist passes the swing only near bot because of its body bias. Count 2 gave 0.82 V at -13 dBm and count 3 gave 16.4% at -8 dBm on the core bench. A PMOS assist with its gate pumped about the rail below top now sits beside the NMOS assist, so one of the two has nearly a rail of drive at every point of the swing. The stage-held gate stays, because it alone connects an active stage when the clock or rail is missing. On the core bench at slow_cold count 2 now gives 1.09 V at -13 dBm and count 3 gives 23.3% at -8 dBm (``core_count``, old match).

Charge left on a pumped gate
----------------------------

When a driver's phases stop with one phase falling, the gate shares its charge with the pump plate and stays about two thirds of the rail above its source, so a switch that must open stays half on. The on-driver and the bypass driver of a stage now export their plates to each other, and the toggling plate of the active one empties the idle one's gate and holds its plate at the source. The PMOS driver, whose plates both fall when its phases stop, has a series PMOS pair gated by the two plates that lifts its gate back to top.

Keepers on the coupling plates
------------------------------

A 1 MOhm rhigh keeper on each coupling capacitor's inner plate gave those nodes a DC path, but the resistor's capacitance to substrate (about 16 fF at each end) raised the input capacitance by about 20 fF and detuned the match. Count 2 at -13 dBm fell to 1.01 V at typical. The keepers were removed, so the inner plates reach DC only through the isolation devices while a stage is bypassed.

Tap leakage and speed in the divider
------------------------------------

Thin-oxide tap switches held on leaked about 1 nA of gate current into their taps at fast_hot, so D2 read 1.5% high. Every tap switch is now thick oxide, 2 um wide, because a 0.3 um thick-oxide switch passing a rising tap was almost cut off at slow_cold and took 0.32 us to settle. With the U1 tap behind its own thick-oxide cascode, no thin-oxide device of the divider sees more than its select level. A short PMOS on the D2 cascode gate drew 0.75% of the D3 tap's current at 85 C and is now 0.15/2 um.

U3 off centre
-------------

The rising trip of the up comparator sits about 2 mV above vref, which put U3 at 3.374 V and one of 30 mismatch samples at 3.459 V, outside the 3.25 to 3.45 V window. The U3 ratio is now set for 3.326 V, and the 30-sample mean is 3.35 V.

Power-on reset delay
--------------------

The reset delay of about 5 us was the first thing that every whole-circuit run from reset paid for, in each of its corners. With the shared comparator bias ready in 1.7 us at typical and 3.8 us at slow_cold (``startup``), the delay resistor was cut from 2.2 to 0.7 MOhm, and the reset is now released 2.5 us into a 1 us ramp at typical.

PMOS-assist pump left behind by a fast output rise
--------------------------------------------------

In the ``stress`` bench the -3 dBm step arrives at count 1, where stage 3 is bypassed and its PMOS-assist pump, which rides on the output, is idle. The output then rises by almost 3 V in a few microseconds, but the pump's plates hang from the rail-domain phase nodes through their 10 fF capacitors and follow the output only through the clamp pair, which was made slow (0.15/1 um) so that the release pair can lift the gate once the phases stop. The clamp XMc1 of stage 3 then saw 3.62 V gate to drain at slow_cold and 2.39 V at fast_hot, and its rectifier XMr1 3.53 V at typical. Once the gate is released the idle pump latches with one plate at its source and the other on no path. A 0.3/0.13 um NMOS from pump1 to pump2, gated by the assist gate, now ties the plates together whenever the gate is released, and stays off while the pump runs, because the pumped gate then lies a rail under the plates. With it the pump no longer sets the worst figure of the bench (see "Stress fixes merged").

Idle assist gate walked down by the RF
--------------------------------------

From rest at -13 dBm and slow_cold the closed loop removed stage 3 at 4.1 us and held count 2, but the output peaked at 1.09 V at 8 us and then fell to 0.91 V at 20 us, while a core run of the same removal reached 1.28 V within 4 us (``stage_removal``). A second closed-loop run with the switch nodes recorded (``sensitivity_trace`` at slow_cold, 22 nodes) showed stage 2's assists fully on throughout (NMOS gate 0.94 V above bot, PMOS gate 0.86 V below top). The fault was in the bypassed stage 3. Its PMOS-assist gate had been left 0.5 V below top when the phases stopped and then fell to 0.9 V below top by 20 us, in a step near 16 us. The idle pump holds one plate at its source through the clamp, so the release pair is off and the gate floats. The RF on both sides of the assist pair walks that floating gate down through the pair's nonlinear gate capacitance until the pair conducts. The bypassed stage then takes RF through its coupling capacitors into an output that the bypass shorts.

A thick-oxide NMOS from top to the PMOS-assist gate, driven by the bypass gate, now holds that gate at top whenever the stage is bypassed. It is a 0.3/0.45 um thick-oxide device because the pumped gate of an active stage lies only 0.6 V under the keeper's gate at a 0.4 V stage, where a thin-oxide device would conduct. The same run then settles at count 2 at 1.303 V at slow_cold and 1.319 V at typical by 10 us (``sensitivity_trace``, schematic).

Stress bench stopped after the clock stop
-----------------------------------------

At slow_cold and fast_hot the stress bench stopped with "timestep too small" on the rail source's branch at 26.5 us, on the 1 ns edge of the -3 dBm step that follows the clock stop. With the clock held low every pump sits still, so the nodes that the pumps alone hold are only weakly tied to DC when the RF steps. The last step is now a smooth 10 ns rise (a tanh in the envelope) with no breakpoint, and the clock is a finite train of 104 pulses that ends at 26 us instead of a gated source. The bench then finishes at every corner.

Attempts on the open rows
-------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt
     - Change
     - Worst figure
   * - sensitivity
     - 1
     - first cut (87 nH match, stage-held isolation with an NMOS assist)
     - 0.71 V at slow_cold
   * - sensitivity
     - 2
     - PMOS assists on the isolation switches, match recentred to 72 nH and 0.15 pF
     - about 0.86 V at slow_cold (0.90 V and still falling at 20 us)
   * - sensitivity
     - 3
     - a thick-oxide keeper holds a bypassed stage's PMOS-assist gate at top; D3 on the U2 tap
     - 1.134 V at fast_hot, 1.303 V at slow_cold, 1.319 V at typical (met, ``sensitivity`` at each corner)
   * - pce_m3
     - 1
     - first cut
     - 16.96% at fast_hot
   * - pce_m3
     - 2
     - match recentred on the large-signal admittance
     - 20.27% at fast_hot (met)
   * - pce_m8
     - 1
     - first cut
     - 16.53% at slow_cold
   * - pce_m8
     - 2
     - PMOS assists and the recentred match
     - 34.7% at slow_cold (met)
   * - stress
     - 1
     - first cut
     - no figure, the bench stopped at 8.1 us
   * - stress
     - 2
     - DC paths, one transient, lean pumps
     - 3.53 V at typical; 3.62 V at slow_cold in the record up to 26.5 us
   * - stress
     - 3
     - plate equaliser in the PMOS-assist pump, series rhigh on the NMOS drivers' flying capacitors, rhigh pull-down in the shunt level shifter, breakpoint-free step (commit 511dbce)
     - 1.565, 1.702 and 1.733 V at typical, slow_cold and fast_hot
   * - stress
     - 4
     - the same merged with the assist-gate keeper, series rhigh taken out, cell-like edges from the co-simulation bridge
     - 1.545 V at typical and 1.690 V at slow_cold (stage 2's NMOS assist, gate to drain), 1.555 V at fast_hot (divider D2 cascode, gate to source); junction met at 3.45, 3.48 and 3.36 V
   * - stress
     - figure on the drawn core (no change aimed at stress)
     - extracted core with set-current shunts, 25 fF flying capacitors and the smaller storage (clean-clone CI run of 93ee78e)
     - 1.700, 1.789 and 1.624 V at typical, slow_cold and fast_hot (stage 3's PMOS assist, gate to drain, after -3 dBm arrives with the clock stopped); junction met at 3.61, 3.67 and 3.48 V

D3 on the U2 tap
----------------

With D3 at 1.29 V, count 3 settled at 1.31 V at typical and 1.43 V at fast_hot at -13 dBm, so the loop could stay at count 3 there, and the sensitivity run at typical removed its third stage late. D3 must lie above the count-3 output at -13 dBm and below the count-2 output at -8 dBm (1.64 V at fast_hot), and a separate D3 tap close to U2 would have needed a compensation capacitor of over 100 pF across the short segment between them. D3 now shares the U2 tap, and the down comparator trips 1.6% below the up comparator on it (U2 1.512 V, D3 1.488 V, ``thresholds`` at typical, one sample). The string loses its 30 pF segment. After an addition at U2 the count-3 output settles well above D3 at every corner, because count 3 then delivers more than count 2.

Levels reached from count 1
---------------------------

Fixed by placing the thresholds from the per-count tables (next note). Runs that settle at count 1 at -18 dBm and then step up (``from_below``, commit 511dbce, before the assist-gate keeper) agree with the runs from count 3 at -8 and -3 dBm, but at fast_hot -13 dBm the loop stays at count 1 with 0.567 V, under U1 at 0.665 V. Lowering U1 alone would add a stage at -18 dBm at slow_cold, where count 1 reaches 0.54 V, and count 2 there sits under D2. The count-1 output at -13 dBm at fast_hot must rise, or U1 and D2 must move together. At typical the same run at count 2 dipped from 1.27 to 1.07 V between 16 and 30 us before it recovered to 1.157 V, which looks like the floating assist gate of the bypassed stage that the keeper now holds. It was not re-run with the keeper.

Core runs at count 1 (``core_count``, precharged near the settled output, 3 us) give 0.719 V at typical and 0.565 V at fast_hot at -13 dBm, and 0.478 V at slow_cold at -18 dBm, still falling by 2.5 mV over the last 0.2 us of a 10 us time constant. With the coupling capacitors of the bypassed stages 2 and 3 cut from the RF inputs, fast_hot at -13 dBm fell to 0.510 V, so the bypassed stages are not where count 1 loses its power; the count-1 input is further from the match than count 2's. If the settled slow_cold figure at -18 dBm lies near 0.47 V, the 0.54 V of the table in the design review is stale, and a U1 near 0.51 V would separate the two levels by about 8% either side, with D2 moved with it. That needs the per-count tables at every corner, which come with the model.

The fast_hot run at -13 dBm was repeated on commit ea8cda6, with the assist-gate keeper and the bridge's cell-like edges (``from_below``, schematic): it stays at count 1 with 0.566 V, settled within 0.0001%, so the double count there stands.

Thresholds placed from the tables
---------------------------------

The per-count tables of the extracted core (``make model`` runs of commit c754d21, and the points added below) showed that count 1 never gives 20% at any corner, while count 2 gives 20% from -16.2, -15.95 and -15.1 dBm at typical, slow_cold and fast_hot. With U1 at 0.66 V a rising input kept count 1 far past those levels: at fast_hot count 1 reaches only 0.609 V at -12 dBm, so the model's rising PDR there started near -11 dBm.

The tables then reached only the levels where the old thresholds made each count the choice, and the model kept a count's PCE constant past its last level. Both sweep directions pass through levels outside that range, so each count was tabled past its hand-overs: count 1 to -10 dBm, count 2 from -18 to -8 dBm and count 3 from -14 dBm (``measure/tables.py``, the added points run by its ``build`` on the model bench's header and extracted netlist at commit aed7764, one settled run each; count 3 at -14 dBm at slow_cold and at -4 and -3 dBm at typical needed, or failed with, records twice as long, and count 1 at -12 dBm at typical still drifts with a 20 us time constant and stays refused). Two more faults came out:

- At fast_hot count 2 falls under 20% above -9.7 dBm (1.654 V, 17.3%, at -8 dBm), and U2 at 1.51 V was reached only near -9.3 dBm, so a rising input crossed about 0.4 dB under 20%. On these tables the old thresholds give a rising PDR of 6.49 dB at fast_hot, not the 8.06 dB that the constant-PCE extension had given.
- At slow_cold count 2 gives slightly more than count 3 near -12 dBm (1.471 against 1.460 V), so with D3 on the U2 tap the margin against a 2-3-2 cycle there was about 10 mV.

The divider now has U1 and D2 on one tap at 0.5 V, U2 at 1.30 V and D3 at 1.0 V on its own tap (trip points at typical, ``thresholds``: U1 0.504, D2 0.496, U2 1.301, D3 1.002 V). At each hand-over the other count must not hand back, and the two counts must both give 20% or both fall short inside each window. The tables are those of the ``make model`` runs of commit b35f129 at the three sign-off corners and of the model bench of ``benches/whole_crossings.toml`` on the same commit at the crossing of ff devices, 85 C and the 1.08 V rail (fast_hot_low), with each corner's own trip points (levels interpolated in dB):

.. list-table::
   :header-rows: 1

   * - Check
     - typical
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - count 1 reaches U1 (0.5 V) at
     - -15.8 dBm, count 2 there 0.775 V (23%)
     - -16.6 dBm, count 2 there 0.586 V (16%)
     - -14.0 dBm, count 2 there 0.960 V (23%)
     - -14.0 dBm, count 2 there 0.941 V (22%)
   * - count 2 falls under D2 (0.5 V) at
     - -17.3 dBm, count 1 there 0.329 V
     - -17.0 dBm, count 1 there 0.434 V
     - -17.1 dBm, count 1 there 0.305 V
     - -17.1 dBm, count 1 there 0.305 V
   * - count 2 reaches U2 (1.30 V) at
     - -12.8 dBm (32.0%), count 3 there 1.48 V
     - -13.0 dBm (33.6%), count 3 there 1.24 V
     - -11.2 dBm (22.3%), count 3 there 1.79 V
     - -11.0 dBm (21.0%), count 3 there 1.78 V
   * - count 3 falls under D3 (1.0 V) at
     - -14.9 dBm, count 2 there 0.95 V (28%)
     - -14.0 dBm, count 2 there 1.13 V (32%)
     - -15.1 dBm, count 2 there 0.80 V (21%)
     - -14.9 dBm, count 2 there 0.81 V (20%)
   * - -13 dBm, count 2 and count 3
     - 1.27 and 1.42 V
     - 1.30 and 1.23 V
     - 1.09 and 1.42 V
     - 1.06 and 1.37 V

On the tables every hand-over leaves the other count at least 0.07 V from the threshold that would undo it (count 1 at slow_cold, 0.434 V against U1 where count 2 falls under D2), and the 2-3 hand-overs leave 0.17 V or more. The 1-2 window lies where both counts fall short at typical and slow_cold. At fast_hot and fast_hot_low count 2 already gives 20% from -15.1 and -14.6 dBm while count 1 trips only at -14.0 dBm, because U1 cannot fall further without coming within reach of the count-2 output at slow_cold, so a rising input loses up to 1 dB there against a falling one. Count 2 hands over to count 3 while it still gives 21% or more at every corner and at fast_hot_low, where it falls under 20% above -10.3 dBm. -13 dBm lies inside the 2-3 window at every corner, and both counts give more than 1.0 V there. At slow_cold count 2 lies only 6 mV under U2 at -13 dBm on the tables, so a rising input there can end at either count, and the whole circuit ends at count 3 (below).

D3 sits at 1.0 V rather than at the 1.10 V that the settled tables allow, because of the transient after an addition (note "Hunting after an addition at slow_cold"). Count 3 still gives 24% or more where it falls under D3, at every corner.

With these tables and trip points the model gives a PDR rising and falling of 12.72 and 13.23 dB at typical, 12.97 and 12.97 dB at slow_cold, 11.02 and 12.25 dB at fast_hot and 10.91 and 12.01 dB at fast_hot_low (``model/pdr.py`` at 0.1 dB steps). In the slow_cold table count 2 at -18 dBm comes from the ``make model`` run of a21594f, because that run settled it and the run of b35f129 did not. At fast_hot_low count 2 at -16 dBm was refused, so the falling figure there interpolates count 2 between -18 and -14 dBm.

On transistors (extracted core, ``signoff sim``): an input that settles at count 1 at -18 dBm and steps to -13 dBm (``from_below``, 24 us) ends at count 2 with 1.262 V at typical (commit b35f129) and 1.090 V at fast_hot (commit b35f129, where D3 does not act), and at count 3 with 1.205 V at slow_cold (commit 5597144), where count 2 reaches U2 and the addition holds. At fast_hot_low an input stepped from -18 dBm ends at count 2 with 20.96% at -11.0 dBm and at count 3 with 38.17% at -10.15 dBm (rows of ``benches/whole_crossings.toml``, commit b35f129, where D3 does not act). From rest at -12 dBm the whole circuit settles at count 3 with 1.634, 1.437 and 1.633 V (closed loop of the ``make model`` runs of b35f129), within 1.9% of the model's 1.663, 1.464 and 1.640 V. The ``function`` bench with these thresholds runs in CI and was not run outside it.

Count 3 is tabled from -16 dBm, because at fast_hot it still gives 1.205 V at -14 dBm. At slow_cold that point is refused: stage 1's node still climbs at the end of the record, while the output has turned. Count 3 falls under D3 at -14.0 dBm there, between tabled points, so neither sweep meets -16 dBm at that corner.

The shared tap sits at 0.6 of the output, so it reaches 2.1 V at 3.5 V out. Its one cascode first had its gate on the rail at every count, with two series keepers holding the switch side at the rail at count 3. Below about 2 V of output the tap then lay under the keepers, the cascode conducted backwards into the string, and the D3 tap read 15.8% high at fast_hot (``divider_step``). The cascode gate now goes to the rail on counts 1 and 2 and to the D3 tap, 0.3 of the output, at count 3, so the cascode is off whichever side is higher and no pair sees more than 1.2 V. A minimum-length PMOS that puts the gate on the rail leaks into the D3 tap through the count-3 pass device at 85 C (1.4%, ``divider_step`` at fast_hot). At 0.15/2 um the error fell to 0.05%, but with the rail at 0 V at the start of a run nothing then tied the cascode gate, and in the clean-clone CI run of 1f5657e the ``pce`` bench's operating point failed at slow_cold and -3 dBm (timestep too small, no record). The gate PMOS is back at 0.3/0.13 um (commit 5f23bfd), with which that operating point solves; its leakage lowers D3 by about 1% at fast_hot and 2% with ff devices and wcs resistors (``thresholds``), which the hand-over margins above absorb. The D3 segment needs 14.5 pF of compensation, drawn as four units of 2,423 um2, and the U3 capacitor is split in two, so every divider capacitor is under the kit's 5,625 um2 a device (the largest is 4,297 um2). The divider has four transistors fewer (17 in place of 21).

The node between the two series keepers has no path of its own while one keeper is off. In the clean-clone CI run of 1f5657e the fast_hot ``stress`` figure (1.726 V) came from the keeper on the U1 side at 3.13 us, the first removal from count 3: sel_dn2 rose under the rail-side keeper as it turned off and lifted the node from the rail to 1.71 V, while sel_up1 held the other keeper's gate at 0, and the keepers' supply node, fed only through its pass devices, fell to 0.99 V as it charged the cascode gate (whole circuit, extracted core, the first 5 us of the ``stress`` deck at fast_hot with the node voltages written out). A 31 fF MIM capacitor on the middle node and 51 fF on the keeper supply took that charge: the same 5 us gave 1.39 V on that keeper (1.47 V with 10 fF), and the trip points did not move (``thresholds`` and ``divider_step`` at typical). But in the clean-clone CI run of 873d1e9 the ``pce`` bench at slow_cold and -3 dBm, where the output regulates at U3, lost its settled record, so ``pce_m3`` had no figure there. A rerun of that deck with the comparator and divider nodes written out shows the clamp in its relaxation cycle, the one recorded under "Clamp that let go too late" at the crossing of ss devices with bcs capacitors: the up comparator trips at 3.351 V (tap 0.305 V) and lets go 0.36 us later at 3.145 V (tap 0.286 V), while the weak shunts drain the storage, so the output falls by 0.2 V about every 1.1 us, and the mean of the last 0.6 us moves by 0.32%. Without the two capacitors the same deck holds the output within 15 mV of 3.35 V (``pce`` on 5f23bfd, 22.42%). Neither capacitor is on the path of the U3 tap, the comparator or the shunts, so the clamp at slow_cold has two ways of holding U3, and a small change elsewhere picks one or the other (pending item clamp-modes). The capacitors were taken out again and that CI run was stopped; the keeper node stays as it was, and the fast_hot stress figure with it (pending row stress).

With U2 at 1.30 V and D3 at 1.0 V every tap of ``divider_step`` settles within 1% of its final value 0.008, 0.013 and 0.009 us after a step at typical, slow_cold and fast_hot, and within 0.092 us at the crossing of ff devices with wcs resistors, where the D3 tap's leakage error (2.5%) brings its DC ratio close to the 1% window (commit 5597144, schematic). The trip points of the 160 us ``thresholds`` ramps lie within 2% of their targets at every corner and crossing.

Up request inside the wait
--------------------------

An up pulse that arrives during the four-cycle wait after an addition is cleared when the wait ends, and by then the shunt has pulled the output about 0.35 V under U2, so the next addition waits for the next crossing. This costs up to 2 cycles (13.0 against 11.25 cycles at typical in ``settling_phase``), well inside the 32-cycle limit, so it is kept.

Removal on a stale sample at slow_cold
--------------------------------------

After the thresholds were placed from the tables the ``stress`` figure at slow_cold rose from 1.789 to 2.109 V (clean-clone CI runs of 93ee78e and 1f5657e). A rerun of the deck at slow_cold with the node voltages written out (extracted core, same 2.109 V) shows the sequence. After the step back to -20 dBm at 13 us count 3 stays until 15.4 us and count 2 then waits under D2, with the output falling from 0.42 to 0.16 V. The fourth low sample of dn that a removal needs leaves the two-stage synchroniser only after the -8 dBm step at 17 us has lifted the output, so count 1 is chosen at 17.38 us with 1.3 V out. At count 1 the hold shunt then swings the output between about 0.1 and 0.75 V until stage 2 is added at 19.13 us, and stage 3 follows at 21.13 us. Stage 3's bypass driver rides on n2, which swings with the output, while its plate is restored to n2 only once a clock cycle, so its two plates stand up to 2.1 V apart (clamp pair, gate to drain, 18.63 us). A removal comes 2 us after the count before it (the wait after a change and four samples), so count 1 was due at 17.38 us whatever the output did after 17 us; with the earlier thresholds the removals fell at other times, which was not recorded. Two fixes are open, each needing the logic bench, the flow and the whole-circuit benches again: a removal that also needs the newest dn sample, and a hold shunt that lets go near U1 rather than after the comparator's delay. The row stays pending.

Stress fixes merged
-------------------

On commit 511dbce, before the assist-gate keeper, three changes let the stress bench finish at every corner (1.565, 1.702 and 1.733 V at typical, slow_cold and fast_hot): the plate equaliser in the PMOS-assist pump, 30 kOhm of rhigh in series with each flying capacitor of the NMOS drivers (sharp phase edges in the first cycles after a stage change had put vdd plus the plate's offset, 1.4 V at fast_hot, across the driver's clamp pair), and the breakpoint-free step of the bench. The shunt level shifter's long NMOS pull-down, which saw the whole stage voltage gate to drain on a fast output rise, became a 2 MOhm rhigh with no gate.

Merged with the keeper, the four changes gave 1.565 V at typical and 1.733 V at fast_hot (divider keeper-supply pass devices xor2 and xor3, gate to source at 11.63 us) and 1.652 V at slow_cold (stage 2's NMOS assist XMnb, gate to drain at 20.12 us), with junction met at 3.45, 3.48 and 3.36 V (``stress``, schematic). But ``pce`` at fast_hot and -3 dBm fell from 20.27 to 20.03%, 0.03 points above the limit. Runs with one change taken out at a time (``pce``, fast_hot, -3 dBm) gave 20.05% without the plate equaliser, 20.23% without the series rhigh and 20.03% with the long NMOS back, so the series rhigh cost 0.2 points. It was taken out, because the worst stress figure was not on the driver it protects.

A record of the divider's select lines over the count change at 11.63 us (stress deck to 12 us at typical) showed the cause of the divider figure: the co-simulation's output bridge steps its output within one time step although its t_rise is 1 ns, and the step kicked the boundary inverters' outputs through their Miller capacitance to 1.363 V on the falling select and -0.202 V on the rising one, which the pass devices between them saw as 1.565 V. The same step from a bridge on its own into a kit inverter at fast_hot overshoots by 0.16 V; 10 kOhm in series with 2 fF of wire cuts it to 27 mV and 30 kOhm to 13 mV. The bench harness now has 10 kOhm and 2 fF between each bridge output and its boundary cell, standing for the controller's driving cell and a short wire. This also lowered PCE: at fast_hot and -3 dBm from 20.23 to 20.04%, and at slow_cold and -8 dBm from 34.58 to 34.04%. The pumps had been taking the bridge's overshoot as extra gate drive, so the earlier figures were high by that much. In the CI run of ea8cda6 the stretch row at -15 dBm and typical fell from 1.006 to 0.9985 V, just under its 1.0 V.

With the bridge edges mended the bench gives 1.545 V at typical and 1.690 V at slow_cold, on stage 2's NMOS assist gate to drain on the steps at 19.5 and 20.1 us: its gate is pumped a rail above bot, and the RF trough takes its drain below bot before the stage has charged. At fast_hot the worst is 1.555 V on the divider's thick-oxide D2 cascode, gate to source at 3.1 us during start-up. Junction bias stays at 3.45, 3.48 and 3.36 V, inside 12 V (``stress``, schematic, each corner). The assist's gate drive and the RF swing on its drain together exceed 1.32 V on a step, so a lower pumped level, which costs PCE, or a slower pump start after each count change is the next thing to try.

At fast_hot the rail is 1.32 V, the stress limit itself, so any edge on a rail-domain node that overshoots the rail by a few millivolts puts a device over the limit. Kit inverters driven by cell-like edges still overshoot by 10 to 30 mV there. The stress row at fast_hot therefore needs the rail-domain devices kept clear of full-rail edges, which the present logic interface does not do.


Storage sized from its job
--------------------------

The first storage was one 100 pF capacitor under stage 1 and one 35 pF capacitor on each upper stage, 113,382 um2 of MIM in three devices of up to 66,564 um2 against the kit's 5,625 um2 a device (MIM.g). Every microsecond of output time constant was paid in every whole-circuit bench. The storage is now built of 68 um by 68 um units (6.9 pF, 4,624 um2), each its own instance: five under stage 1 (34.7 pF) and two on each upper stage (13.9 pF). Stage 1's storage sets the overshoot at count 1 when the input steps from -20 to -3 dBm, where about 0.3 mA enters stage 1 and the hold shunt takes about 50 ns to engage, so 34.7 pF leaves 0.43 V above U1. The upper units carry the load current between RF peaks and the pump charge of the drivers (a 10 fF flying capacitor moves about 12 fC an edge, under 1 mV on 13.9 pF). The time constants of the output fall by the same factor as the storage in series: 5.8 pF at count 3 (was 14.9 pF), 9.9 pF at count 2 (was 25.9 pF) and 34.7 pF at count 1 (was 100 pF). The ``pce`` deck at typical and -3 dBm settled within 2 us of its precharge (schematic, 20.83% against 20.91% with the old storage).

.. list-table:: MIM area of each block
   :header-rows: 1

   * - Block
     - Before
     - Now
   * - storage in rectifier_core
     - 113,382 um2 (3 devices)
     - 41,616 um2 (9 units)
   * - match trim
     - 100 um2 (1 device)
     - 100 um2 (2 halves)
   * - stage_one coupling
     - 512 um2
     - 512 um2
   * - stage_switches, two instances (coupling and flying capacitors)
     - 1,105 um2
     - 1,105 um2
   * - sense_divider compensation
     - 34,130 um2 (5 devices, the largest 17,867 um2)
     - 34,311 um2 (9 devices of up to 4,806 um2, thresholds placed from the tables), not drawn yet
   * - comparator_bias
     - 36 um2
     - 36 um2
   * - whole IP
     - 149,265 um2
     - 77,680 um2

The divider's compensation capacitors were first single devices over the kit's limit. Since its thresholds were placed from the tables each is split into equal instances under it.

Clamp that let go too late
--------------------------

With ss devices at 1.08 V and -40 C and bcs capacitors, -3 dBm brought the output to U3, and the shunts dumped it from 3.40 to 2.56 V every 1.3 us, so PCE fell to 19.6%. Each shunt was a 2.5 um NMOS whose gate was lifted by a mirror and pulled down by a 2 MOhm rhigh, so it sank about 0.5 mA a stage and let go only after about 100 ns. The storage at count 3 then lost charge at about 33 V/us for as long as the comparator and the gate took to release.

The shunts now take a set current. In each upper stage the sink current from the control rail is mirrored by a 10:1 PMOS pair from top into the shunt, so the shunt stops as soon as the sink does. Two sinks feed the mirror: a weak one (0.15 um by 10 um, about 1.5 uA) on the up comparator's output, which gives about 15 uA of shunt, and a hold sink (1.2 um by 3 um, about 40 uA, so 0.4 mA of shunt) on a new signal, hold. Stage 1 has the same pair as two NMOS from n1 to ground. The hold signal is the up comparator's output gated off at count 3 by one kit cell (sg13g2_nor2b_1 on the count-3 select), so counts 1 and 2 still hold their up threshold with the full current while the loop adds a stage, and count 3 regulates with 15 uA, a few times the surplus that -3 dBm leaves over at U3. The 2 MOhm pull-down and the second mirror device went with the old shunt.

At the same crossing the output now swings between 3.20 and 3.41 V with a period of about 0.79 us (comparator on at 3.41 V, off at 3.20 V, about 89 mV of hysteresis at the output plus the comparator's delay on a slow ramp), and PCE over the last microsecond is 21.85% (``pce`` deck, 10 us record, schematic, crossing of ss devices with bcs capacitors). The mean of each microsecond moves between 3.31 and 3.35 V because the cycle does not divide a microsecond, so the record does not pass the 0.2% drift test. No locked corner reaches U3 at -3 dBm on the schematic (typical 3.23 V, settled).

Via stacks under the minimum area
---------------------------------

A one-by-one via stack from the kit's via_stack PCell leaves its middle metals smaller than their minimum area, so a Metal1 to Metal3 stack failed M2.d and a Metal3 to Metal5 stack M4.d. The switch layout pads the middle metals of its single stacks, and the core's own wiring uses two-by-two stacks.

N-well taps and the buried layer
--------------------------------

An ntap1 inside an n-well of 3 um or more each way failed NBL.a, because the deck derives a buried layer 1 um inside such a well and the tap's own buried layer reached beyond it. The n-wells of the stage switches now extend 1.3 um past every tap.

Bent rhigh length
-----------------

The LVS match counts each bend of an rhigh as 1.18 um of length, while the PCell's model adds about 0.68 um. No stripe length satisfies both for the 680 um keepers of the shunt level shifter, so 19 bends of 33.12 um stripes were chosen: the match sees 684.8 um (0.7% over) and the simulation 675.3 um (0.7% under).

Top plate of a large MIM unit
-----------------------------

The cmim PCell draws TopMetal1 0.385 um inside the MIM for a 7 um unit but 0.02 um outside it for a 68 um unit. A TopMetal1 tab that stopped at the MIM edge therefore left the top plate of the trim open (MIM.e, TM1.b). The tabs now reach 1 um into the plate.

Wire estimates in the core
--------------------------

The core's schematic carried capacitors to ground as wire estimates, and the LVS match refuses ideal elements that cannot be drawn. They were removed from ``rectifier_core``. The harvester now simulates the core from its extraction, and the levels above keep their estimates until they are drawn.

Pumps starved by their plate wiring
-----------------------------------

The first extraction of the drawn core lost 8 points of PCE at -8 dBm against the schematic at typical (28.8% against 37.1%, ``core`` bench, 0.15 pF trim). A trim sweep on the extraction recovered only part of it (best 31.1% at -8 dBm with 0.127 pF, 1.10 V at -13 dBm, so no trim served both levels). The cause was in the switch drivers. Their 10 fF flying capacitors drive plate nodes that carry 17 to 19 fF of wiring in the drawn stage switches, 6.9 fF of it between the on and bypass plates, so each pump delivered well under half of the charge that the schematic assumed and the assists of the upper stages had less gate drive. With the flying capacitors at 25 fF in the same extraction the core gives 36.2% at -8 dBm, 1.324 V at -13 dBm and 20.4% at -3 dBm (``core`` at typical, 0.139 pF trim, capacitors enlarged in the extracted netlist). The flying capacitors are now 25 fF, and the plate wiring is being shortened.

Trim chosen on the extraction
-----------------------------

The drawn wiring puts about 39 fF from each RF node to ground (the Metal4 feeds down the rf column, the trim's bottom plates and the coupling capacitors' top-plate tabs), against the 10 fF that the schematic had estimated. The trim was chosen again from the core alone on its extraction (``core`` bench, count held, 72 nH a side of Q 30), at the count that each level uses. Every point below passed the settling test, except the one marked.

.. list-table::
   :header-rows: 1

   * - Flying capacitors
     - Trim halves (total)
     - Corner
     - -13 dBm, count 2
     - -8 dBm, count 3
     - -3 dBm, count 3
   * - 10 fF
     - 6.0 um (0.11 pF)
     - typical
     - 0.838 V
     - 28.0%
     - not run
   * - 10 fF
     - 6.5 um (0.13 pF)
     - typical
     - 1.103 V
     - 31.1%
     - 20.8%
   * - 10 fF
     - 6.8 um (0.14 pF)
     - typical
     - 1.171 V
     - 30.5%
     - 19.8%
   * - 10 fF
     - 7.07 um (0.15 pF)
     - typical
     - 1.163 V
     - 28.8%
     - 18.6%
   * - 25 fF
     - 6.3 um (0.12 pF)
     - typical
     - 1.204 V
     - not run
     - 22.1%
   * - 25 fF
     - 6.5 um (0.13 pF)
     - typical
     - 1.279 V
     - 37.6%
     - 21.5%
   * - 25 fF
     - 6.8 um (0.14 pF)
     - typical
     - 1.324 V
     - 36.2%
     - 20.4%
   * - 25 fF
     - 6.4 um (0.12 pF)
     - fast_hot
     - 1.090 V
     - 36.1%
     - 21.0%
   * - 25 fF
     - 6.4 um (0.12 pF)
     - slow_cold
     - 1.293 V (still rising 0.5% over the last 0.6 us)
     - 37.2%
     - 22.4% (3.35 V, at U3)

The runs with 25 fF flying capacitors used the extraction of the layout with 10 fF ones, the capacitors' sizes changed in the netlist, before the plate wiring was shortened. A smaller trim favours -3 dBm at count 3 and a larger one -13 dBm at count 2. The 6.4 um halves (0.12 pF in all) give about a point of margin at -3 dBm and 9% at -13 dBm at fast_hot, the worst corner for both, so they were kept.

Count 1 weaker at -18 dBm
-------------------------

In the function bench on the extracted core, count 1 at -18 dBm settles at 0.259, 0.297 and 0.236 V at typical, slow_cold and fast_hot (clean-clone CI run of 93ee78e), against 0.46, 0.54 and 0.39 V on the previous core's schematic. The counts are still right at every corner, but count 1 then gives 4 to 6% PCE. Count 1 presents the highest input resistance, so the match is sharpest there, and the smaller trim and the drawn wiring moved its resonance. The cause is not traced further yet. The per-count tables and the thresholds for both directions must account for it, so it is listed with the both-directions item.

Pump phases from ideal sources
------------------------------

The table points first held the count with rail-to-rail pulse sources behind 2 kOhm (and then 200 Ohm) in place of the core bench's kit cells, because the cells hold 58 transistors against the core's 80. At -8 dBm and count 3 (typical, extracted core) that gave 2.388 V against 2.514 V with the kit cells, started alike and run for 1.5 us, so the pump phases' shape matters to the switch drivers by 5%. The table point now holds the count through the same kit cells as the core bench. The cause of the difference was not traced.

Sag after a precharge
---------------------

A table point precharged near its settled output first sags by about 7% and takes about a microsecond back (-8 dBm, count 3, typical: 2.43 V precharged, 2.28 V over the first clock period, 2.511 V settled after 3 us). Holding the storage at the precharge for 0.3 us cut the sag to 1.2%, and the rest came from the switch drivers: their gates are pumped once a clock period, so at 4 MHz they are not full after 0.3 us. With the clock ten times faster during the hold, the output stays within 0.05% of its settled value from the release on at count 3, and count 1 sags 0.7% and recovers with a time constant near 0.5 us. A point is then taken from the exponential tail of its clock-period means after the release, and rerun from that fit if the fit lies more than 1% from the last mean.

The short runs were compared against long settled runs at one point of each count (typical, extracted core, each started at the settled output of the long run):

.. list-table::
   :header-rows: 1

   * - Point
     - Long run
     - Settled output
     - Short run
     - Fitted output
     - Difference
   * - count 3, -8 dBm
     - 3 us, no hold
     - 2.5110 V
     - 1.3 us, hold with fast clock
     - 2.5111 V (flat within 0.05%)
     - 0.00%
   * - count 2, -12 dBm
     - 4 us, no hold
     - 1.4100 V
     - 1.05 us, hold with fast clock
     - 1.4129 V
     - +0.21%
   * - count 1, -16 dBm
     - 8 us, no hold
     - 0.4873 V
     - 1.5 us, hold with fast clock
     - 0.4884 V
     - +0.22%

The time constants fitted on those long runs are 0.25, 0.27 and 0.84 us at counts 3, 2 and 1, well under the 0.6, 1.0 and 3.5 us that the storage in series with the load alone gives, because the rectifier's own output resistance lies across the load.

Controller state outside the code
---------------------------------

The count register ``stage_on`` is thermometer coded, and the state 2'b10 could neither add nor remove a stage while it selected the U1 and U3 taps at once. It now returns to count 3, the reset state, at the next clock edge, and ``sel_up`` is one-hot in every state. The logic bench forces the state, idle and with the down comparator held, and sees count 3 at the next edge.

Controller power over its share of the rail
-------------------------------------------

Through the kit's OpenROAD flow the controller first reported 3.98 uW at the typical library, 1.2 V and 4 MHz (3.32 uA), against its 1.5 uA share of the 4 uA rail. Its ten flip-flops took 2.15 uW from the clock alone and the clock tree with its output buffers 1.8 uW. Eight of the ten flip-flops now sit behind one clock gate (the kit's sg13g2_lgcp_1 in synthesis, the same latch and AND in behavioural code for Icarus), which opens only while a synchroniser holds a sample, during the wait after a change, while the dwell timer runs, or in the state outside the code. The two first synchroniser stages still see every edge. The tree is built with buf_1 and without insertion-delay balancing, and the flow no longer buffers the ports. The report now gives 1.379 uW (1.149 uA). The activity is that of comparators at rest (up and dn at 0.001 transitions a cycle). With a comparator firing every cycle, which the up comparator can do while the shunts clamp at -3 dBm, the gate stays open and the controller returns to about 3.9 uW, so the rail would then reach about 4.9 uA. That state was not simulated on the rail bench. With the gated controller in d_cosim the function bench at typical still ends at counts 1, 3 and 1 with 15.5 settling cycles and no late change, and the rail bench gives 2.776 uA (``signoff sim`` on commit c754d21, extracted core). The other corners were not rerun with it.

Count 2 under 20% below U2 on the low rail
------------------------------------------

With U2 at 1.39 V, ff devices at 85 C on the 1.08 V rail (bcs passives) kept count 2 after its PCE had fallen under 20%. An input stepped from -18 to -10.15 dBm ended at count 2 with 1.380 V and 19.70% (``from_below`` of ``benches/whole_crossings.toml`` on the circuit of a21594f, extracted core). On that crossing's core tables count 2 gives 1.400 V (19.6%) at -10 dBm against 1.432 V (20.5%) at fast_hot, so it falls under 20% above -10.3 dBm while U2 was reached only near -10.1 dBm. The thresholds had been placed from the tables of the three sign-off corners alone, where count 2 keeps 20% up to U2. U2 was moved to 1.30 V from tables that include this crossing, and D3 with it ("Thresholds placed from the tables").

Model sweep blind to a narrow dip
---------------------------------

The model's sweep first stepped by 0.5 dB. On the low-rail crossing's tables the dip of count 2 under 20% before U2 is only 0.2 dB wide, no sweep level fell inside it, and the model read 10.58 dB rising where the dip leaves 7.2 dB. The sweep now steps by 0.1 dB (171 levels each way, 3 to 7 s in Icarus). On the tables of the three sign-off corners with the thresholds of that time the finer sweep moved the rising PDR from 12.65, 12.97 and 11.10 dB to 12.72, 12.97 and 11.02 dB (``make model`` runs of a21594f, ``model/pdr.py``).

Hunting after an addition at slow_cold
--------------------------------------

With U2 at 1.30 V and D3 at 1.10 V, an input stepped from -18 to -13 dBm at slow_cold cycled between counts 2 and 3 every 6 us (``from_below`` on commit b35f129, extracted core). Count 2 settled at 1.287 V, 16 mV under U2's ramp trip point, and the up comparator tripped at 1.288 V. The hold shunt then pulled the output to 0.73 V before stage 3 was in, and count 3, which settles at 1.23 V there, climbed back over D3 only 1.2 us after the addition. The removal counted samples from before that, so stage 3 went out again 2 us after it came in. The settled tables had given 0.12 V between count 3 and D3 there, but not this dip. D3 now sits at 1.0 V, which count 3 passes 0.7 us after the addition, inside the wait after the change. The same run on commit 5597144 adds stage 3 after the same dip to 0.72 V, passes 1.0 V about 0.7 us later and holds count 3 at 1.205 V to the end of its record. A hold shunt that lets go near U2 would remove the dip itself; it is not built (pending item both-directions).
