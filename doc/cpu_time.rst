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

The circuit measured here had 174 MOS, and the divider's new gate network has since taken it to 170: stage 1 gained a weak shunt and the hold signal a kit gate of four, while each stage switch traded its second mirror device for a hold sink. Its first microsecond costs 8% more than that of the corners' circuit, and the extraction adds 3% over the schematic, because device evaluation and not the size of the matrix sets the cost. The 459 capacitors of the extraction add nodes but no device evaluations. The aim of 60 s per microsecond is still missed (pending item cpu-per-us).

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
     - 17 (21 before the thresholds were placed from the tables)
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

Current tolerance
-----------------

The whole-circuit, core and table benches run with abstol=1e-10 (0.1 nA, a five-hundredth of the 20 MOhm divider's current) in place of ngspice's 1 pA. On the first microsecond of the ``pce`` deck at -8 dBm and typical (four runs started together, one thread each) it cut the Newton iterations from 91,487 to 85,019 (7%) and the CPU time from 178 to 145 s, and moved the output at 1 us from 2.3852 to 2.3879 V (0.11%). Adding vntol=1e-5 changed nothing further, and both together moved the output by 0.48%, so only abstol was taken. The run showed 3.65 Newton iterations a time step; the stock ngspice here is built without the predictor that would start each step nearer its solution.

Where the time goes
-------------------

The first 0.3 us of the ``pce`` deck at -3 dBm and typical (the whole circuit with the extracted core, 174 MOS) was run on one thread under ``perf record`` with one other simulation beside it, and ngspice's ``rusage all`` read after it. Of 68.8 s of analysis, loading the matrix took 58.4 s (85%), factoring it 5.0 s (7%), solving it 1.3 s (2%) and the truncation-error test 1.6 s, over 7,527 time points and 25,803 Newton iterations (3.43 a point). ``perf`` put 52% of the CPU samples in the kit's compiled PSP model (``psp103.osdi``: evaluation 47%, Jacobian and right-hand side 6%) and 17% more in the ``pow``, ``log`` and ``exp`` of the maths library that it calls, so about 70% of the time is the evaluation of the transistors, about 13 us per transistor and iteration under the profiler. The 459 capacitors of the extraction and the matrix they make cost under a tenth. The cost of a simulated microsecond is therefore set by transistors times time points times iterations: the 40 ps step is set by accuracy (above), the iterations by the missing predictor, and the transistors by the circuit, and none of them can be cut by a solver option.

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

Whole-circuit runs outside CI
-----------------------------

``from_below`` settles count 1 at -18 dBm (reset, two removals by 6.2 us at slow_cold and the 16-cycle hold, with the step at 8 us) and then holds the new level for 12 us at the crossing rows, four count-2 time constants, or 16 us at -13 dBm, where a slow_cold addition and its recovery must also fit. On the 8-core machine with 10 to 20 runs sharing it, a 20 us run took about 60 minutes of wall time and a 24 us run about 65 minutes (``benches/whole_crossings.toml`` at fast_hot_low and ``benches/whole.toml`` at fast_hot, commit b35f129), and a 20 us run with six others about 49 minutes (fast_hot_low on a21594f). The crossing's ``pce`` run holds 5 us, as in CI.

Layout checks
-------------

``make layout`` draws the core and its blocks in about 5 s, and ``signoff extract`` writes the core's extraction in about 3 s. In ``signoff run signoff/rectifier_core.toml`` the kit's KLayout DRC of all seven cells takes 11 to 17 s on one thread, and LVS and the capacitance extraction about 2 s each.

CI
--

The clean-clone CI run of commit 93ee78e took 7310 s (122 minutes) of wall time on 8 cores and about 695 CPU minutes in all. For its first 25 minutes seven other simulations shared the machine, which roughly halved the speed of its runs, and its two configurations ran one after the other. On this machine a whole-circuit run costs about 165 s of wall time per simulated microsecond once eight runs share it, against about 100 s with three, so the minutes below are wall minutes of each run's one ngspice thread, read from the times of its deck and its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - typical
     - slow_cold
     - fast_hot
   * - function
     - 32 us
     - 100
     - 100
     - 97
   * - stress
     - 25 us
     - 67
     - 70
     - 67
   * - sensitivity (-13 dBm)
     - 10 us
     - 41
     - 43
     - 40
   * - sensitivity (-15 dBm, stretch row)
     - 10 us
     - 28
     - not run (typical only)
     - not run (typical only)
   * - pce (-8 dBm)
     - 5 us
     - 28
     - 28
     - 14
   * - pce (-3 dBm)
     - 5 us
     - 15
     - 16
     - 14
   * - rail
     - 5 us
     - 15
     - not run (typical only)
     - not run (typical only)
   * - core (drawn core alone, -8 dBm)
     - 4 us
     - 7
     - 6
     - 6
   * - startup, comparator (30 samples), both planted faults
     - block benches and layout checks
     - under 2 in all
     - under 1
     - under 1

The runs of the first 25 minutes (function, the first sensitivity and pce runs) took up to twice as long as they would alone. The stress runs started only when those slots freed, 43 minutes in, so function and stress ended together near 110 minutes, and the core's configuration added 12 minutes after them.

After that run the function bench was cut from 32 to 28 us, from the settling times that it measured (every dwell keeps about 1 us beyond the slowest corner). The harvester's configuration now lists its two longest benches first, so that stress starts with function, and ``make test`` runs the two configurations side by side. At 165 s per microsecond this puts function (28 us) near 77 minutes and stress (25 us) near 69 minutes, started together, with the core's configuration in the free slots, so CI is expected near 85 minutes on 8 cores. That misses the aim of 45 minutes and 300 CPU minutes, and the item stays in the pending list (cpu-per-us). A 2-core machine would need about 700 CPU minutes of this machine's speed at full load, about 350 minutes of wall time, far beyond CI's 120, so a machine with fewer cores needs the cost cut further before it can run this CI.

The clean-clone CI run of 1f5657e (thresholds from the tables, abstol 0.1 nA) started at 20:23 on 8 cores. signoff starts the benches in the order of the locked rows, so the three stress runs began only about 35 minutes in, after function, sensitivity and most pce runs had taken the slots, and they were still running at 22:11, near 108 minutes, with some extra validation runs sharing the machine for part of that time. The stress bench, not function, therefore sets CI's wall time, which lies near or past 110 minutes on this machine, close to CI's 120-minute limit; a 2-core machine would need well over four hours. This stays in the pending list (cpu-per-us).

The clean-clone CI run of 8e26d26 (the circuit of 5f23bfd) took 6437 s (107 minutes) on 8 cores, its harvester ``spec`` check 6275 s of it. Its verdict failed only because the stretch row pdr_stretch, which gates nothing, stood in the pending list under its check's key, where nothing could fail; it is now listed under a key of its own.

The clean-clone CI run of 0eff0a9 took 5377 s (90 minutes) on 8 cores with nothing else on the machine. The function runs ended about 77 minutes in; two of the stress runs had started about 30 minutes in, the third later, and the last stress run (slow_cold) ended the harvester's configuration. Both verdicts were as expected: SIGNOFF OPEN for the harvester, with only its pending rows failed, and SIGNOFF PASS for the rectifier core. The aim of 60 minutes and 420 CPU minutes with the model bench is still missed, and a 2-core machine would need about three and a half times this wall time, past CI's limit (pending item cpu-per-us).

The clean-clone CI run of 46e92ff (U2 at 1.30 V and D3 at 1.0 V) took 3522 s (59 minutes) of wall time on 8 cores with nothing else on the machine, harvester SIGNOFF OPEN with only its pending rows failed and rectifier core SIGNOFF PASS. A 2-core machine would still need several times this wall time, past CI's limit (pending item cpu-per-us).

Earlier runs: the clean-clone CI run of ea8cda6 (the schematic core, 37 us function bench) took 3993 s (67 minutes) on 8 cores with nothing else running, on a machine where eight parallel runs cost 75 to 78 s per simulated microsecond.

Model bench
-----------

The model bench (``benches/model.py``) runs the per-count tables of the extracted core, the thresholds of the divider and comparators, the model's PDR sweep and a closed-loop whole-circuit run at -12 dBm, at each corner. A table point is the core alone at a held count, precharged from ``model/precharge.csv`` and held there for 0.3 us under a 40 MHz clock, then released for three clock periods at counts 2 and 3 (1.05 us in all) or five at count 1 (1.55 us). Each point takes its settled output from the exponential tail of its clock-period means and is rerun from that fit, up to five times, while the fit lies more than 1% (or 5 mV) from the last mean. The design notes give the comparison of this method against long settled runs at one point of each count (within 0.22%).

.. list-table::
   :header-rows: 1

   * - Part
     - Simulated time
     - CPU time at tt / slow_cold / fast_hot / fast_hot_low (``make model`` runs and the crossing's model bench on commit b35f129, 10 to 20 runs sharing the 8-core machine)
   * - 20 table points, core alone with the kit cells that hold the count
     - 25 us for one run of each point, plus reruns
     - 4063 / 4543 / 3998 / 4023 s
   * - closed loop at -12 dBm from rest, whole circuit
     - 7 us
     - 1782 / 1825 / 1811 / 1648 s
   * - thresholds, divider and comparators, 160 us ramps
     - 160 us of a block bench
     - 91 / 104 / 103 / 40 s
   * - model sweep up and down, 0.1 dB steps, Icarus
     - about 15 ms of model time
     - 5 / 5 / 6 / 7 s

These runs shared the machine with up to ten other simulations, which roughly doubles the CPU time of each against the earlier ``make model`` runs of c754d21 (15 points, 1646 to 3114 s of tables a corner with six to nine runs sharing it). On 8 cores the crossing's model bench took about 31 minutes of wall time and the three corners' model benches, run together, about 54 minutes, with up to five whole-circuit ``from_below`` runs beside them.

The core alone with its count-holding cells costs about 120 CPU s per simulated microsecond, against about 165 s for the whole circuit, because the 58 transistors of the kit cells that hold the count come close to the core's own 80. Pulse sources in their place read 5% low (design notes). The tables therefore take 27 to 76 CPU minutes a corner, depending on the load, against the 20 aimed at, most of it in reruns of points at low power, where the inner nodes drift slowly. The model's sweep replaces 171 whole-circuit levels in each direction, each of which would need about 7 us from rest (about 20 CPU minutes each), so one model sweep of about 6 s stands for roughly 110 CPU hours of transistor runs.

The whole model bench costs about 50 to 110 CPU minutes a corner, and with its three corners (and the planted core fault's three reruns) CI would pass its 120-minute limit on this machine, where CI already took 104 minutes without it (CI run of 9fd3c91, 6242 s). It is therefore run by ``make model`` from ``benches/whole.toml`` and not by CI, and the rows that it prints stay in the pending list.

Controller flow and logic bench
-------------------------------

``flow/run.sh`` takes the controller through the kit's OpenROAD flow in about 110 s of wall time on one thread (about 100 s of CPU), and ``flow/run.sh --figures`` reads the slack and violation figures of a finished layout in under 1 s. The logic bench and reset test (``model/logic.py``) take about 3.5 s in Icarus.
