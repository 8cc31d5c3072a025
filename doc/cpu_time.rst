CPU time
========

Every ngspice run uses one thread. Whole-circuit benches use trapezoidal integration, reltol=1e-3 and time steps of 40 ps or less (about 27 steps per RF period), which the design notes explain. Block benches in ``benches/recorded.toml`` use gear integration with reltol=1e-4 and 20 ps steps.

Cost of the whole circuit
-------------------------

The cost is measured on the first microsecond of the ``pce`` deck at -8 dBm and typical, the whole harvester on transistors with the controller in d_cosim. Runs compared with each other were started together, each on one thread, so they saw the same load. The machine has 8 cores, and a run's CPU time per simulated microsecond nearly doubles once more than about eight simulations share it, so only runs started together can be compared.

.. list-table::
   :header-rows: 1

   * - Runs started together
     - Load beside them
     - CPU time for 1 us
   * - first cut against the corners' circuit (169 MOS)
     - three other simulations
     - 112 s and 88 s
   * - corners' circuit (commit 2f4d751) against the present circuit with the extracted core
     - ten other simulations
     - 163 s and 176 s
   * - present circuit, core from its schematic against its extraction
     - about fourteen other simulations
     - 166 s and 171 s

The present circuit has 174 MOS: stage 1 gained a weak shunt and the hold signal a kit gate of four, while each stage switch traded its second mirror device for a hold sink. Its first microsecond costs 8% more than that of the corners' circuit, and the extraction adds 3% over the schematic, because device evaluation and not the size of the matrix sets the cost. The 459 capacitors of the extraction add nodes but no device evaluations. The aim of 60 s per microsecond is still missed (pending item cpu-per-us).

.. list-table::
   :header-rows: 1

   * - Block
     - MOS now
   * - CCDD stages and stage-1 shunts
     - 14
   * - stage switches with their drivers, two instances
     - 64
   * - controller boundary cells (sg13g2_inv_1) and the hold gate (sg13g2_nor2b_1)
     - 34
   * - comparators and their shared bias
     - 32
   * - sense divider
     - 21
   * - power-on reset
     - 11

Time step
---------

The 40 ps trapezoidal step was compared against a reference with reltol=1e-4 and a 20 ps step on the whole-circuit ``pce`` deck at -3 dBm and typical (schematic, each run on one thread, settled records read by ``measure/pce.py``).

.. list-table::
   :header-rows: 1

   * - Step and reltol
     - PCE
     - Output
     - CPU for 10 us
   * - 20 ps, 1e-4 (reference)
     - 21.073%
     - 3.2499 V
     - 1324 s
   * - 40 ps, 1e-3
     - 21.077%
     - 3.2502 V
     - 637 s
   * - 60 ps, 1e-3
     - 20.821%
     - 3.2304 V
     - 473 s
   * - 80 ps, 1e-3
     - 20.549%
     - 3.2092 V
     - 386 s

The 40 ps step is within 0.02% of the reference, while 60 ps reads 1.2% low and 80 ps 2.5% low, so the 40 ps step stays.

Simulated time of each bench
----------------------------

Each whole-circuit bench runs only as long as its measurement needs. The storage now gives output time constants of about 0.6 us at count 3, 1.0 us at count 2 and 3.5 us at count 1 (100 kOhm with the storage in series), 0.4 times the earlier ones, and every bench was shortened by what that allows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - What must happen in it
   * - function
     - 28 us (was 37 us)
     - Reset released near 2.1 us and two removals at -18 dBm (count 1 by 3.6 to 6.1 us), then the 16-cycle hold, by the step at 11 us; two additions at -8 dBm (count 3 within 2.9 us) and the hold by 19 us; two removals back at -18 dBm (count 1 within 3.9 us) and the hold by 28 us. Each dwell keeps about 1 us beyond the slowest corner of the clean-clone CI run of 93ee78e
   * - stress
     - 25 us (was 29.5 us)
     - -20 dBm down to count 1 by 8 us; the -3 dBm step at count 1 held for 5 us, through both additions and the clamp; back to -20 dBm for 4 us; -8 dBm for 5 us; the clock held low from 22 us and -3 dBm from 22.5 us for 2.5 us, about four count-3 time constants
   * - sensitivity
     - 10 us (was 14 us)
     - From rest: reset and the removal to count 2, then settling at the count-2 time constant of 1.0 us, and a record of 3 us that holds one time constant and the microsecond of averages
   * - pce
     - 5 us (was 10 us)
     - Precharged near the settled output at count 3, which settles within 2 us (``pce`` at typical and -3 dBm, 10 us record); a 2 us record holds one count-3 time constant and the microsecond of averages
   * - rail
     - 5 us (was 8 us)
     - Reset released near 2.1 us, then eight clock cycles averaged at count 3, where every on-pump runs
   * - core (drawn core alone)
     - 4 us
     - Precharged near its settled output at count 3; a 2 us record holds one time constant and the microsecond of averages

Layout checks
-------------

``make layout`` draws the core and its blocks in about 5 s, and ``signoff extract`` writes the core's extraction in about 3 s. In ``signoff run signoff/rectifier_core.toml`` the kit's KLayout DRC of all seven cells takes 11 to 17 s on one thread, and LVS and the capacitance extraction about 2 s each.

CI
--

The clean-clone CI run of commit ea8cda6 (171 MOS, cell-like edges from the co-simulation bridge) took 3993 s (67 minutes) of wall time on 8 cores, with nothing else running on the machine. The minutes of each run below are wall minutes of its one ngspice thread, read from the times of its deck and its log, with up to eight runs at a time, so they are close to its CPU minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - typical
     - slow_cold
     - fast_hot
   * - function
     - 37 us
     - 46.1
     - 47.8
     - 46.7
   * - stress
     - 29.5 us
     - 36.8
     - 36.9
     - 36.1
   * - sensitivity (-13 dBm)
     - 14 us
     - 21.0
     - 21.4
     - 19.2
   * - sensitivity (-15 dBm, stretch row)
     - 14 us
     - 17.7
     - not run (typical only)
     - not run (typical only)
   * - pce (-8 dBm)
     - 10 us
     - 15.2
     - 15.5
     - 14.0
   * - pce (-3 dBm)
     - 10 us
     - 14.5
     - 13.9
     - 13.1
   * - rail
     - 8 us
     - 10.9
     - not run (typical only)
     - not run (typical only)
   * - startup, comparator (30 samples, 2 to 3 s each)
     - block benches
     - under 2 in all
     - 0.4
     - 0.5

The whole-circuit runs add up to about 437 CPU minutes, and the planted comparator fault adds 9 s, against the aim of 360. The stress bench now runs its whole 29.5 us at every corner, where it stopped at 26.5 us before, and the sensitivity bench was cut from 20 to 14 us. The function bench costs 75 to 78 s per simulated microsecond with eight runs sharing the machine. The wall time of 67 minutes misses the 50-minute budget, and both stay in the pending list (item cpu-per-us). The longest run, the function bench at 48 minutes, sets the floor of the wall time on any number of cores. On 2 cores the same runs would take about 3.6 hours, beyond CI's 2 hours, so a machine with fewer cores needs the cost cut further before it can run this CI.

Earlier runs: the clean-clone CI run of cd7c74d took 4486 s (75 minutes) on 8 cores with two or three other simulations beside it, and that of 37e0b33 took 3518 s (59 minutes), about 400 CPU minutes, with the stress bench stopping at 26.5 us at two corners and one other run beside it for its first 25 minutes.
