CPU time
========

Every ngspice run uses one thread. Whole-circuit benches use trapezoidal integration, reltol=1e-3 and time steps of 40 ps or less (about 27 steps per RF period), which the design notes explain. Block benches in ``benches/recorded.toml`` use gear integration with reltol=1e-4 and 20 ps steps.

Cost of the whole circuit
-------------------------

The cost is measured on the first microsecond of the ``pce`` deck at -8 dBm and typical, the whole harvester on transistors with the controller in d_cosim, as the review of the first cut measured it. The first cut and the present circuit were run side by side, each on one thread, on an 8-core machine that was running three other simulations, so both saw the same load.

.. list-table::
   :header-rows: 1

   * - Quantity
     - First cut
     - Present circuit
   * - MOS in the whole circuit
     - 229
     - 169
   * - Accepted time points in 1 us
     - 25053
     - 25129
   * - Newton iterations per time point
     - 3.53
     - 3.56
   * - CPU time for 1 us
     - 112 s
     - 88 s

The first cut was measured at 87 to 97 s per simulated microsecond while CI ran beside it, so the same 21% cut puts the present circuit near 70 to 77 s. That misses the aim of 60 s, and the item stays in the pending list. The 60 removed transistors were the controller's buffers (replaced by inverters), the clock gating of four switch drivers (now in the controller's logic), six bias transistors of the second comparator and four of the reset. The divider gained nine transistors for its thick-oxide tap switches and cascodes (findings 18 and 21), and each upper stage gained a PMOS assist and its pump (finding 17).

.. list-table::
   :header-rows: 1

   * - Block
     - MOS now
   * - CCDD stages and stage-1 shunt
     - 13
   * - stage switches with their drivers, two instances
     - 62
   * - controller boundary cells (sg13g2_inv_1)
     - 30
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

Each whole-circuit bench runs only as long as its measurement needs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - What must happen in it
   * - function
     - 37 us
     - Reset released at 2.5 us, two removals at -18 dBm and a 4 us hold by 13 us; two additions at -8 dBm, settling of up to 32 cycles (8 us) and the 16-cycle hold in 12 us; the same for the two removals back at -18 dBm
   * - stress
     - 29.5 us
     - -20 dBm down to count 1 by 9 us; the -3 dBm step at count 1 held for 6 us; back to -20 dBm for 5 us; -8 dBm for 6 us; the clock held low from 26 us and -3 dBm from 26.5 us for 3 us
   * - sensitivity
     - 14 us
     - From rest: reset, the removal to count 2 by 4.1 us at slow_cold and settling within 0.2% by 10 us (``sensitivity_trace`` at typical and slow_cold), then a 4 us record, one count-2 time constant (2.6 us) and the 1 us average
   * - pce
     - 10 us
     - Precharged near the settled output at count 3; one count-3 time constant (1.5 us) and the 1 us average in the record
   * - rail
     - 8 us
     - Reset released, then eight clock cycles averaged at count 3, where every on-pump runs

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
