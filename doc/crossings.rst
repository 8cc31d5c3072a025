Crossings of the specified ranges
=================================

Each block's shortest bench was run once, outside CI, at the crossings that the specified ranges allow beyond the three sign-off corners: fast devices at the low end of the rail, and passives against transistors. The corners are defined in ``benches/crossings.toml`` and the runs are made by ``make crossings``. Slow devices at the low rail and -40 C is the sign-off corner slow_cold and is not repeated. The block figures in the first table come from the schematic. The drawn core's figures in the second come from its capacitance extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Rail
     - Temperature
     - Resistors and capacitors
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - Result
   * - power-on reset and bias (``startup``)
     - ready after the 1 us ramp
     - 1.19 us
     - 2.92 us
     - 2.40 us
     - works, under 20 us
   * - comparator (``comparator``)
     - offset, hysteresis
     - 0.01 mV, 3.2 mV
     - -0.04 mV, 7.3 mV
     - 0.02 mV, 3.0 mV
     - works
   * - sense divider (``divider_step``)
     - tap lag, worst ratio error
     - 0.009 us, 1.30%
     - 0.015 us, -0.05%
     - 0.092 us, 2.53%
     - works, inside 0.1 us; the worst error is the D3 tap's leakage at 85 C
   * - divider and comparators (``thresholds``)
     - U2 and D3 trip points
     - 1.296, 0.994 V
     - 1.304, 0.998 V
     - 1.295, 0.983 V
     - works, within 2% of 1.30 and 1.0 V
   * - stage switches (``switch_release``)
     - NMOS and PMOS assist drive, bypass drive
     - 0.85, 0.74, 0.84 V
     - 0.97, 0.82, 0.97 V
     - 1.05, 0.94, 1.04 V
     - works; the bypass still holds 0.74 to 0.95 V 20 us after the clock stops (pending item bypass-clock-loss)
   * - stage switches in the core (``bypass_drop``)
     - bypassed-stage drop at two levels, open-bypass leakage
     - 8.8 mV, 24.9 nA
     - 13.5 mV, 0.22 nA
     - 6.1 mV, 24.9 nA
     - works, under 20 mV
   * - controller through d_cosim (``cosim_check``)
     - counts after each event, select and phase errors
     - as expected, 0, 0
     - as expected, 0, 0
     - as expected, 0, 0
     - works

The divider and comparator rows were run on commit 5597144 and the others before U2 and D3 moved. No block stopped working at these corners. The reset's ready time at slow_cold_bcs (2.92 us) lies between those of typical and slow_cold. The 20 us clock-loss behaviour of the bypass is the same fault that the pending list already holds.

The whole circuit on the low rail
---------------------------------

The whole harvester (extracted core, the other blocks from their schematics, the controller in d_cosim) and the model bench were run at fast_hot_low from ``benches/whole_crossings.toml``, which holds three rows of its own: PCE of at least 20% with the input stepped from -18 dBm to a level near U2 (``from_below``), PCE of at least 20% at -3 dBm (``pce``), and a model PDR of at least 10 dB on the per-count tables of the core at this crossing. With U2 at 1.39 V count 2 was kept there after its PCE had fallen under 20% (design notes, "Count 2 under 20% below U2 on the low rail"), so U2 is placed from tables that include this crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - U2 at 1.39 V (circuit of a21594f)
     - U2 at 1.30 V
   * - -10.15 dBm, input from -18 dBm
     - count 2, 1.380 V, 19.70%
     - count 3, 1.920 V, 38.17%
   * - -11.0 dBm, input from -18 dBm
     - not run
     - count 2, 1.290 V, 20.96%
   * - model PDR, rising and falling
     - 7.2 and 11.9 dB
     - 10.91 and 12.01 dB
   * - -13 dBm on the tables, count 2 and count 3
     - 1.06 and 1.37 V
     - 1.06 and 1.37 V
   * - -3 dBm, PCE of the whole circuit
     - not run
     - 20.18% (3.181 V, count 3)

The whole-circuit runs at U2 of 1.30 V are on commit b35f129, whose D3 (1.10 V) does not act in them. The model figures at 1.30 V come from ``model/pdr.py`` at 0.1 dB steps on the tables of that commit's crossing run, with the trip points of 5597144; those at 1.39 V from the tables and trip points of the crossing run on the circuit of a21594f. Count 2 at -16 dBm was refused in the later table run, so its falling figure interpolates count 2 between -18 and -14 dBm. The expected counts at -18, -13, -8 and -3 dBm are 1, 2, 3 and 3 with a rising input and 1, 3, 3 and 3 with a falling one, as at the sign-off corners. PCE at -3 dBm is 20.27% on the table and 20.18% on the whole circuit (``pce``, commit 5597144). The other crossings on the 1.08 V rail (tt at -40 and 85 C, ss at 85 C, ff at -40 C) were not run.

The drawn core
--------------

The core alone (``core`` bench of ``benches/core_crossings.toml``, count held through kit cells, 72 nH a side of Q 30, 0.12 pF trim) was run on its extraction at the crossings of ss devices with bcs capacitors and of ff devices with wcs capacitors, at the count that each level uses. The locked corners pair ss with wcs and ff with bcs, so these crossings move the resonance of the match the other way.

.. list-table::
   :header-rows: 1

   * - Level and count
     - Figure
     - slow_cold_bcs
     - fast_hot_wcs
     - Limit
   * - -13 dBm, count 2
     - output
     - 0.875 V (15.3%)
     - 1.246 V (31.0%)
     - 1.0 V
   * - -8 dBm, count 3
     - PCE
     - 34.5% (2.34 V)
     - 34.6% (2.34 V)
     - 25%
   * - -3 dBm, count 3
     - PCE
     - 24.4% (3.50 V, above U3)
     - 19.2% (3.10 V)
     - 20%

Two figures miss at these crossings: the output at -13 dBm with ss devices and bcs capacitors, and PCE at -3 dBm with ff devices and wcs capacitors. The smaller capacitors raise the resonance and starve count 2, and the larger ones lower it and starve count 3, so one fixed trim cannot serve both. A part of the trim switched with the count (on at counts 1 and 2, off at count 3) would centre each count on its own level. Both misses are listed in the pending list. At -3 dBm with ss devices and bcs capacitors the core alone rises above U3, so in the whole circuit the clamp holds it (``pce`` at that crossing on the schematic, design notes).
