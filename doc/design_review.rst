Design review
=============

The plan was reviewed before any circuit was designed, and again from a second reading of the plan against the specification. Each finding below is a failing case worked by hand from the kit's models. The table gives the fix that the design carries and the run or row that now covers it, with its result. Figures name their run. A run marked "not run yet" has not been made, and the finding stays open until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage and result
   * - 1
     - A bare 20 MOhm rhigh string has about 0.64 pF to substrate, so its tap lags the output by about 2 us (2.8 us at slow_cold). A -20 to -8 dBm step at count 1 then overshoots U1 far enough to overstress stage 1, and each removal gains about 8 cycles.
     - fatal
     - A cap_cmim across every divider segment in inverse ratio to its resistance, so each tap follows the output within 0.1 us.
     - Divider step response (block bench ``divider_step``, schematic, commit 5597144): every tap within 1% of its final value 0.008, 0.013 and 0.009 us after an output step at typical, slow_cold and fast_hot. The 160 us ``thresholds`` ramps put every trip point within 2% of its target at every corner and crossing. The ``stress`` and ``settling`` rows are in the results table of the README.
   * - 2
     - Parking a bypassed stage's inner nodes hangs its coupling capacitors across the RF input, so count 1 receives 6 to 9% of the available power and count 3 about 45%.
     - fatal
     - The coupling capacitors of stages 2 and 3 reach their stage through isolation switches at their inner plates. These are transmission gates held by the stage's own nodes, so a bypassed stage is isolated and an active one is connected.
     - Core input admittance (block bench ``core_admittance``, schematic, typical, 0.35 V a side): 0.166, 0.174 and 0.187 pF in parallel with 23.3, 17.6 and 12.0 kOhm at counts 1, 2 and 3. Neighbouring counts differ by 8 and 13 fF, and counts 1 and 3 by 21 fF, 1 fF over the aim. That match (87 nH a side, 0.13 pF trim, centred at count 2) was replaced after finding 20 by 72 nH and 0.15 pF. On the same bench the three counts now read 0.183, 0.191 and 0.204 pF, so the steps between counts are unchanged. The ``sensitivity``, ``pce_m8`` and ``pce_m3`` rows are in the results table.
   * - 3
     - A three-device clamp stack from the output regulating at 3.4 V puts 1.45 to 1.85 V across its top device.
     - fatal
     - One shunt across each stage, each driven from its own stage, so no shunt device spans more than one stage.
     - The ``stress`` row probes every MOS of the harvester, shunts, drivers and standard cells included (229 devices). In the CI run its transient stopped with 'timestep too small' near 8.1 us at every corner, before the -3 dBm step, so the row has no figure yet and is pending. The partial record reached 1.42 V at typical and 3.35 V at fast_hot.
   * - 4
     - At count 1 every node above stage 1 sits at the output, so a driver supplied only from the stage nodes has no gate drive, and at slow_cold the bypasses are only partly on.
     - serious
     - The bypass drivers pump a gate drive about one rail above the switch's source from the 4 MHz clock through cap_cmim, on a cross-coupled pair supplied from the source node.
     - Bypassed-stage drop (block bench ``bypass_drop``, schematic, slow_cold): 3.7 mV on each bypassed stage at -20 dBm (0.40 V out) and 9.7 mV near U1 (0.85 V out), under the 20 mV aim. Open-switch leakage at count 3: 32 nA at fast_hot and 0.45 nA at slow_cold.
   * - 5
     - With RF present and the rail down, the taps float to the output and the shunts cannot turn on, so at -3 dBm the output can pass 3.5 V.
     - serious
     - The count-3 divider legs conduct with their selects low. The state lies outside the specified rail range and is run once at typical.
     - Whole circuit with every MOS probed (``rail_down``, typical, -3 dBm, rail held at 0 V): the output reaches 3.26 V at 20 us, and stage 3's bypass NMOS sees 2.52 V gate to drain at 2.6 us while the stages charge unevenly, so the state overstresses a device and needs a backstop. The 100 us ramp after the RF (``rail_ramp``) is not run yet. Both stay pending. On the divider alone (``divider_rail_down``, typical and fast_hot, rail at 0 V, 3.5 V out) thin-oxide devices see at most 0.04 V and the thick-oxide cascodes 1.72 V gate to drain.
   * - 6
     - At -8 dBm the count-2 output sits on U2, so the final count differs between corners, and the climb to U2 alone can take 44 to 65 cycles.
     - serious
     - The settled output at -18, -13, -8 and -3 dBm must clear the thresholds of its count by 10%, and each level has one expected count, tabulated in the datasheet.
     - Threshold rule 2 now holds at typical from the per-count outputs of the block bench ``core_count`` (schematic, reltol=1e-4): the expected counts are 1, 2, 3 and 3 at -18, -13, -8 and -3 dBm. The per-count tables at the other corners are not run yet. The ``function`` and ``settling`` rows are in the results table.
   * - 7
     - A hysteresis device ten times too wide shifts every comparator sample alike, so a sigma row does not move, and a POR without its delay capacitor releases earlier, so a maximum row still passes.
     - serious
     - The planted comparator fault draws the input pair at a tenth of its area, which moves the offset sigma past 5 mV.
     - The planted comparator fault raises the offset sigma from 2.77 mV to 6.81 mV over 30 mismatch samples at typical (``comparator`` bench on a patched copy). The ``faults`` check reruns it in CI.
   * - 8
     - Staircase PCE points held 1.3 to 3.3 us against a 3 us time constant read 9 to 25% low.
     - serious
     - Every table point is its own precharged run, accepted once the output moves less than 0.2% over the last time constant.
     - The model is not built yet. The settling criterion is in ``measure/settle.py`` with a known-answer test on an exponential.
   * - 9
     - The whole-circuit runs, table points and fault reruns can push CI to 120 minutes.
     - serious
     - Benches start precharged unless they test start-up, and the per-cycle cost and each bench's CPU time are measured.
     - Measured: about 95 CPU seconds per simulated microsecond of the whole circuit (CPU time page). The whole-circuit benches are precharged except ``sensitivity``, which starts from rest.
   * - 10
     - U3 must lie within 3.25 to 3.45 V, but one sigma of 5 mV offset moves it by 57 mV.
     - serious
     - The up comparator is designed for 3 mV sigma.
     - U3 over 30 mismatch samples at typical (block bench ``u3_trip``, divider and up comparator, schematic): mean 3.363 V, sigma 38 mV, range 3.291 to 3.433 V, every sample inside 3.25 to 3.45 V. The upper edge is 2.3 sigma from the mean. The ``offset`` row is in the results table.
   * - 11
     - A stress bench that passes through -8 dBm never meets -3 dBm at count 1.
     - serious
     - The stress bench steps from -20 to -3 dBm directly, then back, then to -8 dBm.
     - The ``stress`` bench steps -20, -3, -20 and -8 dBm, and then runs -3 dBm with the clock stopped. Its first transient does not finish yet (see finding 3).
   * - 12
     - Ten to twelve flip-flops at 4 MHz take about 1 uA, against a 1.0 uA line for the controller.
     - minor
     - The controller line is 1.5 uA, with at most 12 flip-flops and 0.8 uA of margin.
     - The controller synthesises to 10 flip-flops. The ``rail_current`` row waits for the routed controller's power report and is pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage and result
   * - 13
     - In reset, or before the clock starts, every switch was open, so stages 2 and 3 got no RF and stage 1 alone, unloaded, charged past 1.32 V at -3 dBm.
     - serious
     - Isolation switches are held closed by their own stage nodes and need no clock or rail. Only the bypasses are normally open, so reset and a stopped clock give three active stages.
     - Isolation switches are transmission gates gated by their stage's top and bottom nodes, with pumped assists beside them while the clock runs, and the bypasses open without clock at count 3. The ``stress`` bench ends with -3 dBm after the clock has stopped at count 3, the switch state of reset too: the run finishes at every corner, and its worst figures come before the clock stop (1.545, 1.690 and 1.555 V at typical, slow_cold and fast_hot, ``stress``), so the clock-stopped case at -3 dBm stays under them; the row itself is pending. A run with reset held was not made separately.
   * - 14
     - The shunt pulls the output back below U(n) within about 60 ns, so a 4 MHz synchroniser samples the up signal about once in eleven periods, and settling can be late or missed.
     - serious
     - The up comparator sets a latch asynchronously. The latch is synchronised and cleared after each decision and at the end of each wait.
     - The RTL latches ``up`` asynchronously. The d_cosim check (``cosim_check``) catches a 40 ns up pulse between clock edges at all three corners. A 10 dB step down (-8 to -18 dBm) and back up, each step delayed by 0, 1/4, 1/2 and 3/4 of a clock period (``settling_phase``, typical and slow_cold, on commit 511dbce before the assist-gate keeper and the shared D3 tap), settles in 17.75 to 19.0 cycles down and 10.75 to 13.0 cycles up, with the expected counts and no late change in all eight runs. The worst is 19.0 cycles down at slow_cold and 13.0 cycles up at typical, both at 1/2. The extra cycles up come from an up pulse that falls inside the four-cycle wait. The pulse is cleared at the wait's end, and the shunt has by then pulled the output about 0.35 V below U2, so the addition waits for the next crossing. Fast_hot was run at the function bench's phase only.
   * - 15
     - Two counts can both be stable at one input level, and the PCE and sensitivity benches approach only from count 3.
     - serious
     - At each named level the count below must settle above its up threshold and the count above below its down threshold.
     - The thresholds (U1 0.66 V, U2 1.5 V, D2 0.61 V, D3 1.3 V) were chosen so that at typical the count below each level settles above its up threshold and the count above below its down threshold, by 10% or more. With the recentred match this no longer holds at -13 dBm: on the core bench count 3 reaches 1.31 V at typical and 1.43 V at fast_hot, just above D3 (``core_count``), so counts 2 and 3 are both stable there, and the ``sensitivity`` run at typical removed its stage only late. D3 now shares the U2 tap (1.488 V), which removes the count-3 state at -13 dBm. The whole circuit was also run from count 1, settled at -18 dBm and then stepped up (``from_below``, on commit 511dbce). PCE at -8 and -3 dBm then equals the runs from count 3 at every corner, within 0.011 points. At -13 dBm typical settles at count 2 with 1.157 V and slow_cold at count 2 with 1.292 V, but fast_hot stays at count 1 with 0.567 V, below U1, so counts 1 and 2 are both stable there. A lower U1 does not cure this alone, because count 1 at -18 dBm reaches 0.54 V at slow_cold. PDR from both directions waits for the model. Both findings stay pending.
   * - 16
     - A flying-capacitor driver refreshed to the rail cannot hold off 3.3 V with a two-device stack, and it is supplied from the rail, not the stage nodes.
     - serious
     - Only cap_cmim spans the voltage domains. The clock is coupled through capacitors into a cross-coupled pair supplied from the switch's source node, which makes the gate drive locally.
     - The bypass driver couples the clock and its complement through 10 fF cap_cmim into a cross-coupled pair on the switch's source node. It gives 0.95 V gate to source, turns on within two clock cycles and off in 7 ns when its input falls (driver scratch run at typical). With the clock lost but the rail up, the gate falls only from 0.95 to 0.92 V in 22 us, so the bypass does not open. This is open and listed.

Review of the first cut
-----------------------

The first cut on transistors was reviewed from its netlists, benches, measurement code and run logs, and from a measurement of where its simulation time went. The findings and their coverage follow. Figures come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage and result
   * - 17
     - At slow_cold the upper stages run at 0.36 V (count 2, -13 dBm) to 0.54 V (count 3, -8 dBm). Their isolation gates, driven only by the stage's own nodes and an NMOS assist under body bias, pass the RF swing only near bot, so the upper stages add little charge.
     - fatal
     - A PMOS assist with its gate pumped about the rail below top, beside the NMOS assist pumped about the rail above bot, so one of the two has nearly a rail of drive over the whole swing. The stage-held gate stays for the case with no clock or rail.
     - Core bench ``core_count`` at slow_cold, stage voltages n1, n2 - n1 and vout - n2 before and after (87 nH match): count 2 at -13 dBm 0.766, 0.067, -0.009 V (0.824 V out) before, 0.693, 0.407, -0.009 V (1.091 V out) after; count 3 at -8 dBm 16.4% PCE before, 23.3% after. Whole circuit: ``pce`` at slow_cold and -8 dBm gives 34.7% (met). ``sensitivity`` at slow_cold first settled near 0.9 V, because the PMOS-assist gate of the bypassed stage 3 floated and was walked down by the RF (``sensitivity_trace``, design notes). With a keeper on that gate the row gives 1.293 V at slow_cold, 1.309 V at typical and 1.129 V at fast_hot (met, ``sensitivity`` on the schematic, CI run of ea8cda6).
   * - 18
     - At count 3 with the output at 2.9 V or more, the U1 multiplexer switch has its drain at 0.455 of the output and its gate at 0 V, so its gate to drain voltage is 1.35 V at 2.96 V out and 1.52 V at U3.
     - serious
     - The U1 tap reaches its switch through a thick-oxide cascode, as the D2 tap does, and every tap switch is thick oxide.
     - Block bench ``divider_stress`` (counts 1 to 3, output swept to 3.5 V, three corners): every thin-oxide device stays at its select level (1.32 V at fast_hot), and the worst tap-derived pair is 1.275 V (U1 cascode, gate to drain, count 3, 3.5 V out). The ``stress`` row probes every MOS of the harvester: 3.53 V at typical, on stage 3's PMOS-assist pump and not in the divider, so the row stays pending (finding 21).
   * - 19
     - PCE and sensitivity were read at a fixed time with no settling test, against output time constants of several microseconds, so a figure could be 5 to 20% off either way.
     - serious
     - ``measure/pce.py`` refuses a record whose output moves by 0.2% or more over the last output time constant (the criterion of ``measure/settle.py``), with the reason. The time constant is the load with the storage capacitors in series at the count used (1.5 us at count 3, 2.6 us at count 2). The averages span 915 RF periods, four clock cycles, so the clock ripple drops out. The ``pce`` deck is precharged near its settled level and records 3 us; ``sensitivity`` starts from rest and records its last 4 us.
     - Unit tests: an exponential 4 time constants into its rise or fall is refused, one 12 time constants in passes with its known PCE of 40.0%, and a time constant longer than the record fails. Whole circuit: the ``pce`` records settled to within 0.0001% at -3 dBm at every corner and at -8 dBm at slow_cold. The ``sensitivity`` records at typical and slow_cold were refused as unsettled (2.5% and 11% over the last 2.6 us), because the loop removed its third stage late, and fast_hot settled at 1.13 V.
   * - 20
     - The match was centred on a small-signal admittance at count 2 and 1 V out. At -3 dBm count 3 presents 4.5 to 4.7 kOhm, so 38 to 45% of the power was reflected and PCE there was 17.0 to 17.5% at every corner.
     - fatal
     - The match was recentred from large-signal runs at the count that each level uses: 72 nH a side (Q of 30, was 87 nH) and a 0.15 pF trim (was 0.13 pF). The trade is given in the design notes.
     - Block bench ``loss_budget`` at nine points (design notes, with the isolation switches of the first cut): at -3 dBm reflection fell from 38 to 45% to 17 to 27%, and PCE rose to 20.2 to 21.0%. Whole circuit: ``pce`` at -3 dBm gives 20.91% at typical, 20.68% at slow_cold and 20.04% at fast_hot (CI run of ea8cda6, with cell-like edges from the co-simulation bridge; 21.08, 20.87 and 20.27% before), so ``pce_m3`` is met at every corner, with 0.04 points at fast_hot against the aim of 1 point.
   * - 21
     - The stress bench could not finish. Nodes with no DC path once their devices turn off floated under trapezoidal integration, and the deck's second transient could not reuse the co-simulation.
     - serious
     - A DC path for every node (rhigh keepers on the shunt level shifters' cascode nodes, held sources and gates on the divider's unselected cascodes, plate keepers in the pumps), and the whole sequence, clock stop included, in one transient.
     - The bench finishes at every corner (``stress``, schematic): 1.545 V at typical and 1.690 V at slow_cold (stage 2's NMOS assist, gate to drain on a step) and 1.555 V at fast_hot (divider D2 cascode, gate to source at start-up), against 3.53 V at typical before, and junction bias of 3.45, 3.48 and 3.36 V, so ``junction`` is met. The idle PMOS-assist pump got a plate equaliser, the shunt level shifter a resistive pull-down, the step after the clock stop lost its breakpoint, and the co-simulation bridge now gives cell-like edges (its step had kicked the divider's select lines 0.16 V beyond the rails). ``stress`` stays pending with four attempts in the design notes.
   * - 22
     - The whole circuit cost 87 to 97 CPU s per simulated microsecond, 94% of it in the 217 transistors that move at 4 MHz or slower, and CI took 91 minutes on 8 cores.
     - serious
     - 169 transistors in place of 229: inverters at the controller boundary, clock gating for the switch drivers in the controller, pump-only drivers, one bias core for both comparators and an 11-device reset. The reset delay was cut from about 5 to 1.6 us, and each bench's simulated time is set by what must happen in it (CPU time page).
     - First microsecond of the ``pce`` deck at -8 dBm, typical, old and new run side by side on one loaded machine: 112 s and 88 s (-21%). The clean-clone CI run of 37e0b33 took 59 minutes on 8 cores and about 400 CPU minutes (530 before), and the function bench cost 69 s per simulated microsecond there, so the aims of 60 s, 360 CPU minutes and 50 minutes are still missed and listed as pending. The clean-clone CI run of ea8cda6, with the stress bench running its whole 29.5 us at every corner, took 67 minutes on 8 cores with nothing beside it and about 437 CPU minutes.
   * - 23
     - Five benches included the kit's standard-cell netlist by the absolute path of one machine.
     - minor
     - The sign-off tool supplies the kit cells that a deck instantiates, so the includes were removed.
     - No bench names a machine path (the before-stop check of the repository). CI on a clean clone of 37e0b33 passed with every bench reading its cells from the sign-off tool.

Review of the corners
---------------------

The schematic after the corners work was reviewed from its netlists, benches, measurement code, run logs and design notes, with three core runs where a number needed one. Findings 25, 26, 27, 29, 31 and 32 concern the drawn core and its cost, and the core was drawn with their fixes. Findings 24, 26 and 28 are taken up with the model, the per-count tables and the controller's bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage and result
   * - 24
     - At fast_hot an input rising through -13 dBm from count 1 stays at count 1 with 0.566 V, under U1, so PCE there is 6.4% and a rising input gives a PDR of about 8 dB. The ``sensitivity`` row starts from reset at count 3 and does not see it.
     - fatal
     - Thresholds placed from settled per-count tables at every corner, so that each hysteresis window lies where both counts give 20% or more, or both fall short, checked with the input rising and falling.
     - Confirmed on the tables of the extracted core: count 1 gives at most 15% at any corner, and with U1 at 0.66 V a rising input kept it up to about -11 dBm at fast_hot. The tables, extended past every hand-over, also showed a gap under 20% between -9.7 and -9.3 dBm at fast_hot at count 2 and a count-2 output just above count 3's near -12 dBm at slow_cold. The thresholds are now U1 = D2 = 0.50 V on one tap, U2 1.30 V and D3 1.0 V on its own tap, placed and checked on the tables at every corner and at the crossing of finding 33 (design notes, "Thresholds placed from the tables"). Model: PDR 12.72 / 12.97 / 11.02 dB rising and 13.23 / 12.97 / 12.25 dB falling at typical, slow_cold and fast_hot (``model/pdr.py`` on the tables of the ``make model`` runs of b35f129 and the ``thresholds`` bench of 5597144). Transistors, extracted core: ``from_below`` at -13 dBm ends at count 2 with 1.262 V at typical and 1.090 V at fast_hot (b35f129) and at count 3 with 1.205 V at slow_cold (5597144); 0.566 V at count 1 at fast_hot before. ``function`` ended at counts 1, 3 and 1 at every corner with U2 at 1.39 V (CI run of 0eff0a9) and runs in CI on the present thresholds. At fast_hot a rising input still loses about 1 dB against a falling one, because U1 cannot fall under count 2's 20% point there without coming within reach of count 2's output at slow_cold (pending item both-directions).
   * - 25
     - At -3 dBm with ff devices and wcs capacitors the core gave 17.3%, against 19.9% with bcs capacitors, about 0.1 point per fF of input capacitance, while the drawn wiring adds more than that.
     - serious
     - The trim is chosen on the extracted core across the three corners, and the core is run at the crossings of transistors against passives.
     - ``core`` bench on the extraction at typical, four trims (design notes): the drawn wiring puts about 39 fF on each RF node, and the trim fell from 0.15 to 0.12 pF (two 6.4 um halves). With it the core gives 21.0% at -3 dBm, 36.1% at -8 dBm and 1.090 V at -13 dBm at fast_hot, and the whole circuit on the extraction 21.01%, 35.96% and 1.089 V there (CI run of 93ee78e), so ``pce_m3`` keeps 1.0 point and ``sensitivity`` 9%. At the crossings the core misses twice: 0.875 V at -13 dBm with ss devices and bcs capacitors, and 19.2% at -3 dBm with ff devices and wcs capacitors (crossings page, pending item core-crossings).
   * - 26
     - The per-count tables behind the thresholds were 3 us records against a count-1 time constant near 10 us, and settled tables at the old storage would cost about 14 CPU hours.
     - serious
     - The storage is sized from its job, which cuts every output time constant by about 2.5 times, and each table point will be settled by the criterion of ``measure/settle.py``.
     - Storage: 34.7, 13.9 and 13.9 pF (was 100, 35 and 35 pF). The model bench builds the tables from precharged runs held for 0.3 us under a fast clock and taken from the tail of their clock-period means, within 0.22% of long settled runs at one point of each count (design notes). The tables cost 35 to 45 CPU minutes a corner against the 20 aimed at, and the bench runs by ``make model``, not in CI (pending items pdr and cpu-per-us).
   * - 27
     - The storage and divider capacitors were single MIM devices of up to 66,564 um2 against the kit's 5,625 um2 a device, and the IP held about 150,000 um2 of MIM.
     - serious
     - Storage built of 68 um units (4,624 um2), each its own instance, and reduced to what its job needs.
     - DRC and LVS of the drawn core pass in ``rectifier_core``. The IP's MIM fell from 149,265 to 77,499 um2 with the new storage, and stands at about 68,100 um2 with the divider of the present thresholds (design notes). The divider is not drawn yet; its capacitors are instances of 4,297 um2 or less.
   * - 28
     - The controller state ``stage_on = 2'b10`` neither adds nor removes a stage and selects two taps at once.
     - minor
     - Every illegal state maps to a legal count.
     - The state 2'b10 returns to count 3 at the next edge and ``sel_up`` is one-hot in every state. The ``logic`` bench forces the state, idle and with the down comparator held, and passes (0 failures); the planted fault ``down_dwell_one.patch`` makes it fail.
   * - 29
     - The trim's bottom plate sat on rfn only, a 1 to 2 fF imbalance between the halves of the drive.
     - minor
     - Two trim halves with opposite plate order, mirrored about the core's axis.
     - Drawn so in ``layout/capacitors.py``. The extraction of the trim alone puts 5.24 fF to substrate on each of rfp and rfn.
   * - 30
     - The stress probes reported reverse junction bias only, so a forward-biased drain junction of a bypassed stage went unseen.
     - minor
     - The probes report the largest forward bias beside the reverse one.
     - The stress decks now print ``forward_v`` (``benches/gen_stress.py``, with a unit test of the probe direction). On the extracted core it reads 0.93, 0.93 and 0.88 V at typical, slow_cold and fast_hot (CI run of 93ee78e), on the divider's keeper-supply PMOS at start-up and on stage 3's PMOS-assist pump clamp, so two junctions do forward-bias (pending item forward-bias). In the clean-clone CI run of 1f5657e, with the divider's new gate network, it reads 0.92, 0.95 and 0.87 V, all on the clamp pair of stage 3's PMOS-assist pump (source to bulk, 10 to 21 us); the keeper-supply PMOS that set it before is gone.
   * - 31
     - CI took 67 minutes and about 437 CPU minutes on 8 cores, which on a 2-core machine exceeds CI's limit, and three committed decks of 5,700 lines held generated probes.
     - serious
     - Shorter output time constants and benches, and probes written under ``build/`` by make.
     - The stress probes are generated into ``build/probes`` and the decks shrank to under 100 lines. The benches were cut to 28, 25, 10, 5 and 5 us (function, stress, sensitivity, pce, rail). The clean-clone CI run of 93ee78e still took 122 minutes on 8 cores, partly beside other simulations, on a machine about twice as slow per run as before; with the longest benches first and the configurations side by side about 85 minutes is expected, so the aim is missed (pending item cpu-per-us, CPU time page). The clean-clone CI runs of 1f5657e and 8e26d26 took 116 and 107 minutes, because signoff starts the stress runs after the rows listed before them. A profile of the whole circuit (``perf`` and ngspice's ``rusage`` on 0.3 us of the ``pce`` deck) puts 85% of the time in loading the matrix and about 70% in the kit's compiled PSP model and the maths it calls, so the cost follows transistors, time points and Newton iterations, and no solver option is left to cut it (CPU time page).
   * - 32
     - With ss devices at 1.08 V and -40 C and bcs capacitors, -3 dBm brought the output to U3, and the shunts dumped it from 3.40 to 2.56 V every 1.3 us, so PCE fell to 19.6%.
     - fatal
     - Set-current shunts mirrored from a weak sink (about 15 uA at count 3) and a hold sink (about 0.4 mA, counts 1 and 2 only), released as soon as the sink stops.
     - ``pce`` at -3 dBm at that crossing (schematic, 10 us record): the output cycles between 3.20 and 3.41 V every 0.79 us, and PCE averaged over four cycles is 22.07%, settled within 0.02% (19.6% before). Typical is unchanged at 20.83% (3.23 V, under U3).
   * - 33
     - ff, 85 C, 1.08 V: a rising input held count 2 under 20% from -10.3 dBm to U2.
     - serious
     - U2 to 1.30 V, placed from tables including this crossing.
     - Model PDR 10.91 dB; whole circuit 20.96% at -11.0 dBm, count 3 at -10.15 dBm.

Schematic and extraction
------------------------

The rows that the specification judges on extracted transistors, for the present core from its schematic (``signoff sim signoff/harvester.toml BENCH --schematic`` at the three corners, recorded runs of this core) and from its extraction (clean-clone CI run of 93ee78e). Every other block is simulated from its schematic in both columns.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Present core, schematic
     - Present core, extraction
   * - pce_m8 (-8 dBm)
     - tt / slow_cold / fast_hot
     - 39.00 / 40.55 / 33.24%
     - 38.62 / 36.88 / 35.96%
   * - pce_m3 (-3 dBm)
     - tt / slow_cold / fast_hot
     - 22.19 / 22.07 / 21.90%, at U3
     - 22.06 / 22.38 / 21.01%
   * - sensitivity (-13 dBm)
     - tt / slow_cold / fast_hot
     - 0.824 / 0.955 / 0.722 V
     - 1.260 / 1.283 / 1.089 V
   * - stress (worst device)
     - tt / slow_cold / fast_hot
     - 1.911 / 2.190 / 1.862 V
     - 1.700 / 1.789 / 1.624 V

The schematic runs of ``pce`` used a record from 2.4 to 4 us, and the figure at -8 dBm passed the drift test over the last 0.55 us (twice the count-3 time constant of the tables). At -3 dBm the schematic reaches U3 at every corner, where the clamp cycles the output between about 3.25 and 3.47 V, so the figure is the load power over the whole 1.6 us record. Only fast_hot passes the drift test there.

The match trim (0.12 pF) was chosen on the extraction, whose wiring adds about 39 fF to each RF node. Without that wiring the schematic's match sits off its centre at count 2, so the output at -13 dBm falls to 0.72 to 0.96 V, and the schematic alone no longer meets ``sensitivity``. At count 3 the schematic gives more at -3 dBm, which brings it to U3. The stress figure is higher on the schematic at every corner, again on stage 3's PMOS assist after -3 dBm arrives with the clock stopped, because the schematic's output stands higher there. The design is centred on the extraction, which is what the specification judges.
