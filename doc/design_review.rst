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
     - Divider step response (block bench ``divider_step``, schematic): every tap within 1% of its final value 0.016 us after an output step at slow_cold, 0.009 us at typical and fast_hot. The ``stress`` and ``settling`` rows are in the results table of the README.
   * - 2
     - Parking a bypassed stage's inner nodes hangs its coupling capacitors across the RF input, so count 1 receives 6 to 9% of the available power and count 3 about 45%.
     - fatal
     - The coupling capacitors of stages 2 and 3 reach their stage through isolation switches at their inner plates. These are transmission gates held by the stage's own nodes, so a bypassed stage is isolated and an active one is connected.
     - Core input admittance (block bench ``core_admittance``, schematic, typical, 0.35 V a side): 0.166, 0.174 and 0.187 pF in parallel with 23.3, 17.6 and 12.0 kOhm at counts 1, 2 and 3. Neighbouring counts differ by 8 and 13 fF, and counts 1 and 3 by 21 fF, 1 fF over the aim. The match is 87 nH a side with a 0.13 pF trim, centred at count 2. The ``sensitivity``, ``pce_m8`` and ``pce_m3`` rows are in the results table.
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
     - Not run yet: -3 dBm with the rail held at 0 V, and the 100 us ramp started after the RF. The divider is now one string that is never opened, so no tap rises above half the output, but its D2 cascode would see 1.6 V gate to drain with no rail and 3.5 V out. Listed as pending.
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
     - Isolation switches are transmission gates gated by their stage's top and bottom nodes, and the bypasses open without clock. The ``stress`` bench has a -3 dBm run with the clock stopped at every corner, which is the switch state of reset too, but it follows the first transient, which does not finish yet. A run with reset held was not made separately.
   * - 14
     - The shunt pulls the output back below U(n) within about 60 ns, so a 4 MHz synchroniser samples the up signal about once in eleven periods, and settling can be late or missed.
     - serious
     - The up comparator sets a latch asynchronously. The latch is synchronised and cleared after each decision and at the end of each wait.
     - The RTL latches ``up`` asynchronously. The d_cosim check (``cosim_check``) catches a 40 ns up pulse between clock edges at all three corners. Settling at several clock phases is not run yet and is listed as pending.
   * - 15
     - Two counts can both be stable at one input level, and the PCE and sensitivity benches approach only from count 3.
     - serious
     - At each named level the count below must settle above its up threshold and the count above below its down threshold.
     - The thresholds (U1 0.66 V, U2 1.5 V, D2 0.61 V, D3 1.3 V) were chosen so that at typical the count below each level settles above its up threshold and the count above below its down threshold, by 10% or more. Runs of PCE, sensitivity and PDR approached from both directions are not made yet and are listed as pending.
   * - 16
     - A flying-capacitor driver refreshed to the rail cannot hold off 3.3 V with a two-device stack, and it is supplied from the rail, not the stage nodes.
     - serious
     - Only cap_cmim spans the voltage domains. The clock is coupled through capacitors into a cross-coupled pair supplied from the switch's source node, which makes the gate drive locally.
     - The bypass driver couples the clock and its complement through 10 fF cap_cmim into a cross-coupled pair on the switch's source node. It gives 0.95 V gate to source, turns on within two clock cycles and off in 7 ns when its input falls (driver scratch run at typical). With the clock lost but the rail up, the gate falls only from 0.95 to 0.92 V in 22 us, so the bypass does not open. This is open and listed.
