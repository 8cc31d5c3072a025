MinWattHarvest datasheet
========================

MinWattHarvest is a 915 MHz differential RF energy-harvesting rectifier on IHP SG13G2 for the wake-up receiver of a battery-free sensor radio. Three cross-coupled differential-drive (CCDD) stages are stacked between ground and the output. Stage 1 is always in, and stages 2 and 3 are brought in by bypass switches as the output rises, so that no active stage holds more than about 1.1 V. An rhigh sense divider, two instances of one hysteretic comparator against vref, a power-on reset and a stage-count controller on sg13g2_stdcell, clocked at 4 MHz, choose the stage count. The up comparator also drives the shunts across the stages without waiting for the clock. The main figure is power dynamic range (PDR), the span of available input power within -20 to -3 dBm over which power conversion efficiency (PCE) into 100 kOhm stays at or above 20%. PCE is the load power vout^2 / 100 kOhm over the available power, and the loss of the external match is counted in it.

::

            off-chip                        rectifier core                              control rail (vdd)
    50 R  +--[L, Q=30]--+ rfp +-----------------------------------------+ vout --+-- 100 kOhm load
    source|             |-----| stage 3 | isolation, bypass 3, shunt 3  |        |
    (100 R|             | rfn | stage 2 | isolation, bypass 2, shunt 2  |   sense divider
     diff)+--[L, Q=30]--+-----| stage 1 |                      shunt 1  |   tap_up   tap_dn
                              +-----------------------------------------+     |         |
                                 ^ switch pumps on the stage nodes            up comparator, down comparator <- vref
                                 |                                            |  \ shunt       |   (shared bias)
                                 +--- pump phases <- stage-count controller <-+---------------+
                                                      ^ clk 4 MHz   ^ rst_n (power-on reset)

Pins
----

The ports are those of the subcircuit ``harvester``. The reset (``rst_n``) is made inside the IP by the power-on reset and is not a pin.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 60

   * - Pin
     - Direction
     - Level
     - Function
   * - rfp
     - input
     - RF, 915 MHz
     - Positive RF input, driven through the external series inductor of its side. The match trim (0.12 pF) is inside the core.
   * - rfn
     - input
     - RF, 915 MHz
     - Negative RF input, the complement of rfp.
   * - vout
     - output
     - 0 to U3 (3.35 V)
     - Rectified output into the 100 kOhm load. The storage capacitors are inside the IP, and the shunts hold the output near U3 at count 3.
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - Control rail for the comparators, their bias, the reset, the controller and the pump phases of the switch drivers.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.
   * - vref
     - input
     - 0.3 V
     - Reference of both comparators, supplied from outside the IP. Every threshold scales with it.
   * - clk
     - input
     - vdd logic levels, 4 MHz
     - Controller clock. The switch drivers pump from the gated clock phases, so a stopped clock freezes the count.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Control rail (vdd)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - RF frequency
     -
     - 915
     -
     - MHz
   * - Available input power
     - -20
     -
     - -3
     - dBm
   * - Load
     -
     - 100
     -
     - kOhm
   * - Reference (vref)
     -
     - 0.3
     -
     - V
   * - Clock (clk)
     -
     - 4
     -
     - MHz

The source is 50 Ohm a side (100 Ohm differential). The match is one series inductor of 72 nH and a Q of 30 on each side, outside the IP. Every figure below was simulated at the three sign-off corners of the next table, unless it names other corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Rail
     - Temperature
     - Resistors, capacitors and HBT
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Operation
---------

While reset is asserted the count is 3, the state with the lowest voltage a stage. After reset the controller moves one stage at a time. An up crossing is latched asynchronously, synchronised by two flip-flops and acted on after one sample. A removal needs four low samples of the down comparator. The controller waits four clock cycles after every change. At counts 1 and 2 the hold shunt (about 0.4 mA) holds the output at the up threshold while a stage is added, and at count 3 the weak shunt (about 15 uA) regulates the output at U3.

.. list-table::
   :header-rows: 1

   * - Count
     - Active stages
     - Up threshold (add a stage)
     - Down threshold (remove a stage)
   * - 1
     - 1
     - U1, 0.50 V
     -
   * - 2
     - 1, 2
     - U2, 1.30 V
     - D2, 0.50 V
   * - 3
     - 1, 2, 3
     - U3, 3.35 V (overvoltage limit)
     - D3, 1.10 V

U1 and D2 share one tap of the divider, and U2, D3 and U3 have a tap each. The thresholds are trip points at typical on the schematic (``thresholds``, one sample, commit 5597144). They were placed from the per-count tables of the three sign-off corners and of the crossing of ff devices, 85 C and the 1.08 V rail, so that each hand-over serves a rising and a falling input (design notes, "Thresholds placed from the tables"). Their spread is given under "Error budget".

Sources of the figures
----------------------

Each figure names its run and whether it comes from the model, the schematic or the extracted layout. "Extracted core" means the harvester with the rectifier core simulated from the capacitance extraction of its layout and the divider, comparators, bias, reset and controller boundary cells from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Run
     - What it is
   * - CI run of 46e92ff
     - ``.ci/run`` (``signoff run`` on the harvester and rectifier-core configurations) on a clean clone of commit 46e92ff (2026-12-25), 30 mismatch samples for the offset; harvester SIGNOFF OPEN, rectifier core SIGNOFF PASS
   * - crossing runs
     - each block's shortest bench at fast_hot_low, slow_cold_bcs and fast_hot_wcs, and the whole circuit and the model bench at fast_hot_low (``make crossings``), recorded on the page "Crossings of the specified ranges"
   * - recorded block runs
     - block and whole-circuit benches of ``make recorded``, recorded in the design review and the design notes with their commits
   * - flow report
     - ``report_power`` of the routed controller from ``flow/run.sh`` (``make flow``), typical library at 1.2 V and 25 C, 4 MHz clock

Results
-------

The table is the results table of the README, with the runs that its last column names: the clean-clone CI run of 46e92ff for the transistor rows and the model's rows from ``model/pdr.py`` on the tables and thresholds named there. It holds the same rows and figures as the README's table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Status
     - Where
     - Source and run
   * - function_tt
     - at most 0 errors
     - 0
     - met
     - tt
     - extracted core, other blocks schematic; CI run of 46e92ff
   * - function
     - at most 0 errors
     - 0
     - met
     - every corner
     - extracted core, other blocks schematic; CI run of 46e92ff
   * - settling
     - at most 32 cycles
     - 17.5
     - met
     - slow_cold
     - extracted core, other blocks schematic; CI run of 46e92ff
   * - loop_stability
     - at most 0 changes
     - 0
     - met
     - every corner
     - extracted core, other blocks schematic; CI run of 46e92ff
   * - sensitivity
     - at least 1 V
     - 1.090 (fast_hot, input rising from -18 dBm; 1.205 from rest, slow_cold)
     - met
     - fast_hot pin_dbm=-13
     - extracted core, other blocks schematic; ``from_below`` of ``benches/whole.toml`` at fast_hot on b35f129, and from rest the CI run of 46e92ff
   * - pce_m8
     - at least 25 %
     - 35.98
     - met
     - fast_hot pin_dbm=-8
     - extracted core, other blocks schematic; CI run of 46e92ff
   * - pce_m3
     - at least 20 %
     - 21.03
     - met
     - fast_hot pin_dbm=-3
     - extracted core, other blocks schematic; CI run of 46e92ff
   * - pdr
     - at least 10 dB
     - 11.02
     - met by the model, not in CI
     - fast_hot, rising input
     - model on tables of the extracted core; ``model/pdr.py`` on the tables of the ``make model`` runs of b35f129 and the ``thresholds`` bench of 5597144
   * - stress
     - at most 1.32 V
     - 2.108
     - missed
     - slow_cold
     - extracted core, other blocks schematic; CI run of 46e92ff
   * - junction
     - at most 12 V
     - 3.675
     - met
     - slow_cold
     - extracted core, other blocks schematic; CI run of 46e92ff
   * - offset
     - at most 5 mV
     - 2.773
     - met
     - tt, sigma of 30 samples
     - schematic; CI run of 46e92ff
   * - rail_current
     - at most 4 uA
     - 2.776
     - met
     - tt
     - extracted core, other blocks schematic, plus the routed controller's power report; CI run of 46e92ff
   * - startup
     - at most 20 us
     - 3.77
     - met
     - slow_cold
     - schematic; CI run of 46e92ff
   * - model_agreement
     - at most 8 %
     - 1.88
     - met where measured, not in CI
     - slow_cold
     - model from rest against the whole circuit from rest at -12 dBm, extracted core; the ``make model`` runs of b35f129
   * - logic_bench
     - at most 0 failures
     - 0
     - met
     - no corner
     - RTL and model in Icarus; CI run of 46e92ff
   * - logic_reset
     - at most 0 outputs
     - 0
     - met
     - no corner
     - RTL in Icarus; CI run of 46e92ff
   * - flow_violations
     - at most 0 violations
     - 0
     - met
     - no corner
     - routed controller; CI run of 46e92ff
   * - flow_slack_slow
     - at least 0 ns
     - 0.3323
     - met
     - slow library, 5% derate
     - routed controller; CI run of 46e92ff
   * - flow_slack_fast
     - at least 0 ns
     - 0.0769
     - met
     - fast library, 5% derate
     - routed controller; CI run of 46e92ff
   * - pdr_stretch
     - at least 14 dB (stretch)
     - 12.72
     - missed
     - tt, rising input
     - model on tables of the extracted core; ``model/pdr.py`` on the tables of the ``make model`` runs of b35f129 and the ``thresholds`` bench of 5597144
   * - sensitivity_stretch
     - at least 1 V (stretch)
     - 0.9103
     - missed
     - tt pin_dbm=-15
     - extracted core, other blocks schematic; CI run of 46e92ff
   * - core_pce_m8
     - at least 25 %
     - 36.35
     - met
     - fast_hot pin_dbm=-8
     - extracted layout; CI run of 46e92ff

The same run gives, at tt, slow_cold and fast_hot, a PCE of 38.68, 37.02 and 35.98% at -8 dBm and 22.11, 22.42 and 21.03% at -3 dBm, and from rest at -13 dBm the loop stays at count 3 with 1.390, 1.205 and 1.417 V, each from a settled record (extracted core). The core alone gives 39.8, 38.1 and 36.4% at -8 dBm (extracted layout).

The sensitivity figure is the lower of the output from rest (the row's bench) and the output with the input rising from count 1 (``from_below``): 1.090 (fast_hot, input rising from -18 dBm; 1.205 from rest, slow_cold).

PCE against available power
---------------------------

The plot shows the per-count PCE tables of the drawn core at 2 dB steps, the PCE at the count that the controller chooses in the model's sweep with the input rising from reset and falling again, and the 20% floor. The triangles mark where each count's table crosses its up and down thresholds. The plot and the table of expected counts below are written by ``doc/plots.py`` from the model bench's outputs (per-count tables of the extracted core, thresholds of the schematic divider and comparators, sweep of the model). The tables are those of the ``make model`` runs of commit b35f129, with count 2 at -18 dBm at slow_cold from the run of a21594f (design notes), the thresholds come from the ``thresholds`` bench on 5597144, and the sweep from ``model/pdr.py`` on those inputs at 0.1 dB steps.

.. figure:: pce_vs_power.png
   :width: 100%

   PCE against available power at each corner: per-count tables of the extracted core and the model's sweep, on the inputs named above, written by ``doc/plots.py``.

The expected count at each named level, with the input rising from reset and falling again, from the same sweep:

.. list-table::
   :header-rows: 1

   * - Available power
     - tt rising
     - tt falling
     - slow_cold rising
     - slow_cold falling
     - fast_hot rising
     - fast_hot falling
   * - -18 dBm
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - -13 dBm
     - 2
     - 3
     - 2
     - 3
     - 2
     - 3
   * - -8 dBm
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
   * - -3 dBm
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3

Each named level has one expected count at every corner in each direction. -13 dBm lies inside the hysteresis window between counts 2 and 3 at every corner, so a rising input holds count 2 there and a falling one count 3. Both give 1.0 V or more (1.09 to 1.30 V at count 2 and 1.23 to 1.42 V at count 3 on the tables), which is what the review's finding 24 asked of a window that holds -13 dBm. At slow_cold count 2 lies only 6 mV under U2 at -13 dBm on the tables, so a rising input there can also end at count 3, as the whole circuit did (``from_below``, 1.205 V). The model's PDR is 12.72 and 13.23 dB at typical, 12.97 and 12.97 dB at slow_cold and 11.02 and 12.25 dB at fast_hot, rising and falling. A rising input loses up to 1 dB at fast_hot, where count 1 hands over at -14.0 dBm and count 2 would give 20% from -15.1 dBm. At the crossing of ff devices, 85 C and the 1.08 V rail it is 10.91 and 12.01 dB (crossings page). Each count is tabled past its hand-overs (count 1 from -20 to -10 dBm, count 2 from -18 to -8 dBm, count 3 from -16 to -3 dBm). The settling rule refused count 1 at -20 dBm at typical and at -18 dBm at fast_hot, and count 3 at -16 dBm at slow_cold, where count 3 hands over at -14.0 dBm. The model interpolates across a refused point, and outside a count's table it keeps the end point's efficiency. At -3 dBm the model's U3 limit holds the output at typical and slow_cold, which gives 22.4 and 22.5% (the transistor ``pce`` bench gave 22.11 and 22.42% there in the CI run of 46e92ff).

Error budget
------------

Sensitivity
~~~~~~~~~~~

The sensitivity row asks for 1.0 V at -13 dBm at every corner. The terms below are those that a recorded run covers.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Term
     - Figure
     - Run and source
   * - Output from rest, three corners (the loop stays at count 3)
     - 1.390, 1.205 and 1.417 V, so 0.205 V of margin from rest; the lowest output at -13 dBm is 1.090 V, at fast_hot with a rising input (9% of margin)
     - ``sensitivity``, CI run of 46e92ff, extracted core
   * - Passives against transistors
     - 0.875 V with ss devices and bcs capacitors, 1.246 V with ff devices and wcs capacitors
     - ``core`` alone at count 2, crossing runs, extracted layout
   * - Comparator offset and divider mismatch
     - none on the output: -13 dBm lies inside the window between counts 2 and 3 at every corner, and both counts give 1.0 V or more there (1.09 to 1.30 V at count 2, 1.23 to 1.42 V at count 3, per-count tables). They move only the count chosen.
     - no mismatch run of the sensitivity bench
   * - Count reached with a rising input
     - count 2 with 1.262 V at tt and 1.090 V at fast_hot, count 3 with 1.205 V at slow_cold (count 1 with 0.566 V at fast_hot under the earliest thresholds)
     - ``from_below`` at -13 dBm from count 1 at -18 dBm, ``signoff sim`` on commit b35f129 (slow_cold on 5597144), extracted core
   * - Reference (vref)
     - no shift while count 2 holds
     - no run varied vref
   * - Time step of the whole-circuit benches
     - 0.01% of output (3.2502 V against 3.2499 V)
     - ``pce`` at -3 dBm and tt, 40 ps trapezoidal against a 20 ps reltol=1e-4 reference, schematic (CPU time page)
   * - Settling of the record
     - under 0.2% drift over the last time constant, or the record is refused
     - criterion of ``measure/pce.py``

The stretch level of -15 dBm gives 0.910 V at tt (``sensitivity``, CI run of 46e92ff, extracted core), under its 1.0 V.

Thresholds
~~~~~~~~~~

Each threshold is vref divided by its tap ratio, so an offset at the comparator input moves the threshold by the offset times threshold / vref. The offset column applies the comparator's offset sigma of 2.773 mV (``comparator``, 30 mismatch samples at tt, CI run of 46e92ff, schematic) through the tap ratio. This is arithmetic on the recorded sigma, not a run of its own.

.. list-table::
   :header-rows: 1

   * - Threshold
     - Mean at tt
     - Comparator offset alone, one sigma at the output
     - Divider and comparator mismatch together, one sigma (range)
     - Reference, per 1% of vref
   * - U1
     - 0.504 V
     - 4.6 mV
     - 5.9 mV (0.493 to 0.519 V)
     - 5.0 mV
   * - U2
     - 1.299 V
     - 12.0 mV
     - 12.2 mV (1.279 to 1.324 V)
     - 13.0 mV
   * - U3
     - 3.358 V
     - 31.0 mV
     - 28.8 mV (3.292 to 3.407 V)
     - 33.5 mV
   * - D2
     - 0.496 V
     - 4.6 mV
     - 3.8 mV (0.489 to 0.503 V)
     - 5.0 mV
   * - D3
     - 1.002 V
     - 9.2 mV
     - 9.5 mV (0.980 to 1.022 V)
     - 10.0 mV

The means and the mismatch column come from 30 mismatch samples of the ``thresholds`` bench at tt, each threshold on its own divider and comparator (``signoff sim benches/recorded.toml thresholds --samples 30`` on commit 5597144, schematic). The comparator column is arithmetic on the comparator's recorded offset sigma, not a run of its own; the combined sigma lies close to it, so the divider's own mismatch adds little. U3 must lie within 3.25 to 3.45 V at every corner so that no stage exceeds the stress limit at -3 dBm, and every sample lies inside that window. On the settled tables the hand-overs between counts keep 0.054 V or more between the other count's output and the nearest sample's threshold (design notes, "Thresholds placed from the tables"). D3 lies a further 0.1 V lower for the dip that follows an addition (design notes, "Hunting after an addition at slow_cold").

vref is supplied from outside the IP, and every run held it at exactly 0.3 V. No run varied it, so the reference column gives only the scaling.

The spread of the thresholds between the three sign-off corners is 1.0% or less at every threshold. At 85 C the off leakage of the short PMOS that sets the cascode gate reaches the D3 tap at count 3 and lowers D3 by about 1% (2% with wcs resistors) and U3 by 0.4% (design notes).

The trip and release of every threshold in output volts at the three sign-off corners and at the crossings of the specified ranges (``thresholds`` bench on commit 5597144, one sample, schematic divider and comparators; ``signoff sim`` on ``benches/recorded.toml`` and, for the crossings, ``benches/crossings.toml``):

.. list-table::
   :header-rows: 1

   * - Threshold
     - tt
     - slow_cold
     - fast_hot
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - U1 trip / release
     - 0.5041 / 0.4959 V
     - 0.5053 / 0.4945 V
     - 0.5024 / 0.4984 V
     - 0.5024 / 0.4985 V
     - 0.5056 / 0.4943 V
     - 0.5021 / 0.4993 V
   * - U2 trip / release
     - 1.3005 / 1.2795 V
     - 1.3033 / 1.2762 V
     - 1.2963 / 1.2856 V
     - 1.2961 / 1.2859 V
     - 1.3043 / 1.2754 V
     - 1.2952 / 1.2881 V
   * - U3 trip / release
     - 3.3523 / 3.2991 V
     - 3.3599 / 3.2908 V
     - 3.3404 / 3.3136 V
     - 3.3400 / 3.3141 V
     - 3.3624 / 3.2886 V
     - 3.3366 / 3.3191 V
   * - D2 trip / release
     - 0.4958 / 0.5041 V
     - 0.4946 / 0.5054 V
     - 0.4977 / 0.5019 V
     - 0.4977 / 0.5018 V
     - 0.4943 / 0.5055 V
     - 0.4981 / 0.5012 V
   * - D3 trip / release
     - 1.0015 / 1.0179 V
     - 0.9993 / 1.0206 V
     - 0.9913 / 0.9995 V
     - 0.9936 / 1.0016 V
     - 0.9985 / 1.0211 V
     - 0.9831 / 0.9889 V

At the crossing corners the comparator's nominal offset is 0.01, -0.04 and 0.02 mV and its hysteresis 3.2, 7.3 and 3.0 mV at fast_hot_low, slow_cold_bcs and fast_hot_wcs (``comparator``, crossing runs, schematic). The divider's worst tap ratio error there is 1.30, -0.05 and 2.53%, each on the D3 tap (``divider_step``, crossing runs on commit 5597144, schematic).

Control-rail current
--------------------

The specification limits the control-rail current to 4 uA at tt, 1.2 V, with the clock running, counting the analog blocks on transistors and the routed controller's reported power over 1.2 V. The rail bench measures the analog blocks and its post script adds the controller's reported power over 1.2 V. Their sum meets the limit.

.. list-table::
   :header-rows: 1

   * - Part
     - Current at 1.2 V
     - Budget
     - Run and source
   * - Analog blocks (comparators and their bias, reset, divider selects, pump phases through the boundary cells, hold gate)
     - 1.627 uA
     - 1.7 uA
     - ``rail`` at tt, -8 dBm, count 3, clock running, ``signoff sim`` on commit c754d21, extracted core
   * - Routed controller
     - 1.149 uA (1.379 uW)
     - 1.5 uA
     - ``flow/run.sh`` power report at the typical library, 4 MHz, comparators at rest, with eight of the ten flip-flops behind a clock gate
   * - Margin
     -
     - 0.8 uA
     -
   * - Total
     - 2.776 uA
     - 4.0 uA
     - met with 1.22 uA to spare

The rail bench measures the analog blocks at count 3, where every on-pump runs. The controller's share is the flow's power estimate and was not simulated on transistors. With a comparator firing every cycle, as the up comparator can while the shunts clamp at -3 dBm, the clock gate stays open and the controller draws about 3.2 uA (3.86 uW in the same report), so the rail would reach about 4.8 uA in that state, which was not run on the rail bench.

Settling, start-up and stress
-----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Run and source
   * - Settling after a 10 dB step, worst of both directions
     - 16.5 cycles (10.5 up)
     - 17.5 cycles (10.5 up)
     - 16.5 cycles (10.5 up)
     - 32 cycles
     - ``function``, CI run of 46e92ff, extracted core
   * - Count changes in the last 16 cycles of a dwell
     - 0
     - 0
     - 0
     - 0
     - ``function``, CI run of 46e92ff, extracted core
   * - Start-up, rail at 90% to reset released and bias settled
     - 1.65 us
     - 3.77 us
     - 1.19 us
     - 20 us
     - ``startup``, CI run of 46e92ff, schematic
   * - Largest MOS voltage (gate to source, gate to drain or drain to source)
     - 1.721 V
     - 2.108 V
     - 1.707 V
     - 1.32 V, missed
     - ``stress``, CI run of 46e92ff, extracted core
   * - Largest reverse junction bias
     - 3.62 V
     - 3.68 V
     - 3.48 V
     - 12 V
     - ``stress``, CI run of 46e92ff, extracted core
   * - Largest forward junction bias
     - 0.92 V
     - 0.90 V
     - 0.86 V
     - none in the specification
     - ``stress``, CI run of 46e92ff, extracted core

The results table carries only the worst settling figure. With each step delayed by 0, 1/4, 1/2 and 3/4 of a clock period, settling took 17.75 to 19.0 cycles down and 10.75 to 13.0 cycles up (``settling_phase``, recorded block run at tt and slow_cold on commit 511dbce, schematic of the previous core).

The stress bench steps the input from -20 to -3 dBm at count 1, back to -20 dBm, to -8 dBm, and then applies -3 dBm with the clock stopped at count 3. Every MOS of the harvester is probed, shunts, drivers and standard cells included. In the CI run of 0eff0a9, whose figures lie within 2 mV of these, the worst figure at typical was on stage 3's PMOS assist after the clock stop (24.4 us), whose gate is pumped a rail below top and meets the RF crest of its drain. At slow_cold it is on the flying plates of stage 3's bypass driver at 18.6 us: a removal to count 1, decided on samples of the down comparator taken before the -8 dBm step, lets the hold shunt swing the output between about 0.1 and 0.75 V while the plates follow their source node only once a clock cycle (design notes, "Removal on a stale sample at slow_cold"). At fast_hot it is on the divider's series keeper at the first removal from count 3 (3.1 us). The largest forward bias is on the clamp pair of stage 3's PMOS-assist pump, source to bulk, at every corner.

Layout
------

The rectifier core (the three stages, stage 1's coupling and shunts, both stage switches with their drivers, the storage and the match trim) is drawn from the kit's PCells by ``layout/rectifier_core.py``. It passes the kit's DRC and LVS, and its planted layout fault fails LVS (``signoff run`` on the rectifier-core configuration, CI run of 46e92ff). The storage is built of 68 um units: five under stage 1 (34.7 pF) and two on each upper stage (13.9 pF). The picture is rendered from the GDS by ``layout/picture.py`` (``make picture``).

.. figure:: rectifier_core.png
   :width: 60%

   Drawn rectifier core.

Limitations
-----------

The following are open, missed or not simulated:

* The stress row is missed at every corner (2.108 V worst, slow_cold), and the clamp pair of stage 3's PMOS-assist pump forward-biases its junctions by up to 0.92 V.
* At slow_cold and -3 dBm the clamp at U3 holds the output either within 15 mV of 3.35 V or in a relaxation cycle of 0.2 V, and a small change elsewhere in the circuit picks one or the other (pending item clamp-modes).
* The control-rail current meets its limit only while the comparators rest. A clamping up comparator holds the controller's clock gate open, which would take the rail to about 4.8 uA.
* PDR and the model's agreement with the transistors are met by the model but not judged in CI: the model bench takes about an hour of CPU a corner, and CI would pass its time limit with it. Their figures come from the runs named in the results table and the design notes.
* Noise of the clocked circuit was not simulated. ngspice has no periodic noise analysis and its devices are silent in transient, and no estimate from ``.noise`` was made, so comparator noise at the trip points is not in the threshold budget.
* The specification names a dual-band version covering 2.45 GHz that can later reuse the controller. This IP has no 2.45 GHz mode, and nothing was designed or simulated at 2.45 GHz.
* With RF present and the rail at 0 V, -3 dBm brings the output to 3.26 V at 20 us and stage 3's bypass NMOS sees 2.52 V gate to drain at 2.6 us (``rail_down``, recorded run at tt, schematic), so the state overstresses a device and needs a backstop. The rail ramp after the RF (``rail_ramp``), the other corners and other input levels were not run. With the clock stopped a bypass gate still holds 0.74 to 0.95 V above its source after 20 us (``switch_release``, crossing runs, schematic), and the case of a rail lost while a bypass stays half on was not simulated.
* The sense divider, comparators, bias and reset are not drawn yet. They are simulated from their schematics with estimated wire loads, and every divider compensation capacitor is now an instance of 4,806 um2 or less, under the kit's 5,625 um2 a device.
* At the crossings of passives against transistors the core alone misses twice: 0.875 V at -13 dBm (ss devices, bcs capacitors) and 19.2% at -3 dBm (ff devices, wcs capacitors), because one fixed trim cannot centre both counts (crossing runs, extracted layout).
* The present core's schematic was not rerun beside its extraction at the three corners.
* The stretch rows are not met. Sensitivity at -15 dBm reads 0.910 V at tt, and the model's PDR at tt is 12.72 dB with a rising input against 14 dB.
