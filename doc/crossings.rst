Crossings
=========

The corners tt, slow and fast move process, supply, temperature and the passives together. The crossings pull them apart: slow transistors cold at the nominal supply, fast transistors hot at the low supply, and each transistor corner with the passives at the opposite corner. Each block's shortest bench runs once at every crossing, outside CI, through ``make crossings``. Its configuration ``crossings/kamfe.toml`` takes the benches and rows of ``signoff/kamfe.toml`` and adds the four corners below, so a crossing is judged by the same rows as a corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - rppd, cap_cmim, HBT
   * - slow_cold
     - ss
     - 1.2 V
     - 0 C
     - typical
   * - fast_hot_low_supply
     - ff
     - 1.08 V
     - 70 C
     - typical
   * - slow_passives_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - fast_passives_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

Results
-------

Every figure below is from the schematic with estimated wire loads, from one run of ``make crossings``, which ran ``signoff sim crossings/kamfe.toml inject disc cosim --corner slow_cold,fast_hot_low_supply,slow_passives_bcs,fast_passives_wcs -j 2 --out build/crossings``. The discriminator has no kit resistor or capacitor, and its stand-in pulse is made of bench parts, so its figures at the two passive crossings equal those at slow and fast.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Rows
     - Command
   * - inject
     - slow_cold
     - charge_error_pct 1.60, plate_error_pct 0.000003, charge_fc 19.77
     - inject_charge and inject_plate met
     - ``make crossings``
   * - inject
     - fast_hot_low_supply
     - charge_error_pct 1.32, plate_error_pct 0.0006, charge_fc 19.76
     - inject_charge and inject_plate met
     - ``make crossings``
   * - inject
     - slow_passives_bcs
     - charge_error_pct 1.53, plate_error_pct 0.000001, charge_fc 17.84
     - inject_charge and inject_plate met
     - ``make crossings``
   * - inject
     - fast_passives_wcs
     - charge_error_pct 1.35, plate_error_pct 0.0004, charge_fc 21.72
     - inject_charge and inject_plate met
     - ``make crossings``
   * - disc
     - slow_cold
     - fires_19p5 1, fires_6p5 0, delay_ns 40.7, offset_mv 0.08, hysteresis_mv 0.38, current_ua 55.4
     - disc_fires and disc_quiet met
     - ``make crossings``
   * - disc
     - fast_hot_low_supply
     - fires_19p5 1, fires_6p5 0, delay_ns 43.3, offset_mv 0.18, hysteresis_mv 0.39, current_ua 56.4
     - disc_fires and disc_quiet met
     - ``make crossings``
   * - disc
     - slow_passives_bcs
     - fires_19p5 1, fires_6p5 0, delay_ns 39.9, offset_mv 0.01, hysteresis_mv 0.36, current_ua 53.5
     - disc_fires and disc_quiet met
     - ``make crossings``
   * - disc
     - fast_passives_wcs
     - fires_19p5 1, fires_6p5 0, delay_ns 45.3, offset_mv 0.30, hysteresis_mv 0.43, current_ua 59.4
     - disc_fires and disc_quiet met
     - ``make crossings``
   * - cosim
     - slow_cold
     - hits 3, extra_hits 1, strobes 4, done 1, pulse_lag_ns -1.0
     - cosim_hits met
     - ``make crossings``
   * - cosim
     - fast_hot_low_supply
     - hits 3, extra_hits 1, strobes 4, done 1, pulse_lag_ns -1.0
     - cosim_hits met
     - ``make crossings``
   * - cosim
     - slow_passives_bcs
     - hits 3, extra_hits 1, strobes 4, done 1, pulse_lag_ns -1.0
     - cosim_hits met
     - ``make crossings``
   * - cosim
     - fast_passives_wcs
     - hits 3, extra_hits 1, strobes 4, done 1, pulse_lag_ns -1.0
     - cosim_hits met
     - ``make crossings``

Not run yet
-----------

Only the injector, the discriminator and the sequencer in d_cosim have run at the crossings. The shortest benches of the core (``cspa``), the amplifiers (``amplifiers_ac``, ``chain``), the restorer (``restorer``) and the bias (``bias``), and the channel's own benches, have not run there yet, so the corners do not count as closed.
