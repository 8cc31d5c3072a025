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
     - 0.009 us, -0.12%
     - 0.019 us, 0.01%
     - 0.008 us, -0.20%
     - works, inside 0.1 us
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

No block stopped working or missed its aim at these corners, so none of them became a row of the project's configuration. The reset's ready time at slow_cold_bcs (2.92 us) lies between those of typical and slow_cold. The 20 us clock-loss behaviour of the bypass is the same fault that the pending list already holds.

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
