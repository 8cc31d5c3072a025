Crossings of the specified ranges
=================================

Each block's shortest bench was run once, outside CI, at the crossings that the specified ranges allow beyond the three sign-off corners: fast devices at the low end of the rail, and passives against transistors. The corners are defined in ``benches/crossings.toml`` and the runs are made by ``make crossings``. Slow devices at the low rail and -40 C is the sign-off corner slow_cold and is not repeated. Every figure comes from the schematic.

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
