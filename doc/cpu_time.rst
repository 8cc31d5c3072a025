CPU time
========

Every ngspice run uses one thread, trapezoidal integration, reltol=1e-3 and time steps of 40 ps or less (about 27 steps per RF period). The choice of integration and step is explained in the design notes.

Cost of the whole circuit
-------------------------

The cost was measured on the first 2 us of the `function` deck at typical (the whole harvester on transistors with the controller in d_cosim), run alone with `rusage all` while the rest of the machine ran CI.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Accepted time points in 2 us
     - 50101
   * - CPU time for 2 us
     - 190 s (212 s wall)
   * - Per RF period (1.09 ns)
     - about 0.10 s
   * - Per 4 MHz clock cycle
     - about 24 s
   * - Per simulated microsecond
     - about 95 s

The whole circuit holds 229 MOS, of which the controller's 13 standard-cell buffers, the four bypass and assist drivers and the two comparators make up more than half. A step costs about four Newton iterations.

Bench times
-----------

Wall minutes of each run in the CI run (one thread each, eight at a time on 8 cores, so wall time is close to CPU time), schematic netlists:

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - typical
     - slow_cold
     - fast_hot
   * - function
     - 40 us
     - 62
     - 64
     - 63
   * - stress (stopped at 8.1 us, see the pending list)
     - 28 us and 3.5 us planned
     - 18
     - 54
     - 42
   * - sensitivity (-13 dBm)
     - 20 us
     - 34
     - 33
     - 33
   * - pce (-8 dBm)
     - 10 us
     - 17
     - 17
     - 18
   * - pce (-3 dBm)
     - 10 us
     - 18
     - 17
     - 15
   * - rail
     - 14 us
     - 21
     - not run (typical only)
     - not run (typical only)
   * - startup, comparator
     - block benches
     - under 1 each
     - under 1
     - under 1

The whole-circuit benches exceed the 10-minute budget a corner by a factor of two to seven. They are sized by what must happen in them, about 9 us of power-on reset and stage removals from count 3 before the first dwell, and 8 us of settling plus 4 us of hold in each later dwell.
