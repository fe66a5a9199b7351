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

Block benches and the gain bench
--------------------------------

Every figure below is from the schematic, with estimated wire loads on every cell but the core where noted, and each bench ran once at the four crossings through ``make crossings CROSSING_BENCHES="..."``, which runs ``signoff sim crossings/kamfe.toml BENCHES --corner slow_cold,fast_hot_low_supply,slow_passives_bcs,fast_passives_wcs -j 2 --out build/crossings``. The benches ran in groups: ``bias amplifiers_ac``, ``amplifiers_trim chain``, ``gain``, ``cspa restorer``, ``swing``, and ``cspa gain`` once more after commit 68d7cfb changed the core. The bias, amplifier, trim, chain and restorer benches hold no core. The tables for ``cspa`` and ``gain`` are of that second run, on the core of 68d7cfb, which has no wire loads since it is being drawn; the first run's failures, on the core's working copy before that commit, are given under each table.

The block benches hold VR2 at 0.45 V from a bench source and the trim code at 3. The gain bench takes VR2 from the bias block and finds the die's code by the search.

bias
~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - VR2 (row bias_vr2, 0.4 to 0.5 V)
     - Outputs, core and pole-zero amplifier
     - Output change for +-0.2 V of drain
     - Supply current
     - Met
   * - slow_cold
     - 0.4464 V
     - 10.056 uA, 5.028 uA
     - -0.30 %, +0.23 %
     - 41.2 uA
     - yes
   * - fast_hot_low_supply
     - 0.4533 V
     - 10.105 uA, 5.053 uA
     - -0.27 %, +0.20 %
     - 41.4 uA
     - yes
   * - slow_passives_bcs
     - 0.3997 V
     - 9.997 uA, 4.998 uA
     - -0.38 %, +0.27 %
     - 41.0 uA
     - no, 0.3 mV low
   * - fast_passives_wcs
     - 0.5022 V
     - 10.175 uA, 5.088 uA
     - -0.19 %, +0.16 %
     - 41.6 uA
     - no, 2.2 mV high

amplifiers_ac
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - pzamp_margin (45 deg or more)
     - shaper_margin (45 deg or more)
     - Unity-gain frequencies
     - Tails of the two OTAs
     - Met
   * - slow_cold
     - 80.3 deg
     - 79.9 deg
     - 5.81 MHz, 15.2 MHz
     - 187 mV, 142 mV
     - yes
   * - fast_hot_low_supply
     - 79.8 deg
     - 79.8 deg
     - 5.50 MHz, 14.2 MHz
     - 307 mV, 262 mV
     - yes
   * - slow_passives_bcs
     - 78.6 deg
     - 77.2 deg
     - 6.23 MHz, 16.0 MHz
     - 184 mV, 139 mV
     - yes
   * - fast_passives_wcs
     - 81.2 deg
     - 82.2 deg
     - 5.27 MHz, 13.9 MHz
     - 314 mV, 269 mV
     - yes

amplifiers_trim
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - trim_monotonic
     - trim_step (6 % or less)
     - Peaking time, codes 0, 3 and 7
     - Gain, codes 0 and 7
     - Met
   * - slow_cold
     - 1
     - 5.53 %
     - 0.786, 0.940, 1.146 us
     - 6.04, 4.02 mV/fC
     - yes
   * - fast_hot_low_supply
     - 1
     - 5.51 %
     - 0.797, 0.954, 1.162 us
     - 5.99, 3.99 mV/fC
     - yes
   * - slow_passives_bcs
     - 1
     - 5.48 %
     - 0.644, 0.769, 0.936 us
     - 6.01, 3.99 mV/fC
     - yes
   * - fast_passives_wcs
     - 1
     - 5.56 %
     - 0.954, 1.144, 1.396 us
     - 6.03, 4.02 mV/fC
     - yes

chain
~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - chain_gain (4 to 6 mV/fC)
     - Peaking time, code 3
     - pzout low point, 66 fC and 80 fC on code 0
     - Tail, 13 and 66 fC
     - Met
   * - slow_cold
     - 4.966 mV/fC
     - 0.941 us
     - 191 mV, 89 mV
     - 0.34 %, 0.29 %
     - yes
   * - fast_hot_low_supply
     - 4.926 mV/fC
     - 0.954 us
     - 195 mV, 94 mV
     - 0.32 %, 0.28 %
     - yes
   * - slow_passives_bcs
     - 4.940 mV/fC
     - 0.770 us
     - 194 mV, 94 mV
     - 0.32 %, 0.26 %
     - yes
   * - fast_passives_wcs
     - 4.965 mV/fC
     - 1.144 us
     - 191 mV, 88 mV
     - 0.34 %, 0.31 %
     - yes

The 80 fC pulse on code 0 peaks at 478 to 482 mV, within 0.5 % of 80 times its 6.0 mV/fC, so the two amplifiers stay linear with ``pzout`` down to 88 mV.

restorer
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - restorer_time_constant (400 us or more)
     - restorer_margin_normal
     - restorer_margin_fast
     - gm normal, fast ratio, hold capacitance
     - Met
   * - slow_cold
     - 464.6 us
     - 88.5 deg
     - 75.8 deg
     - 5.81 nS, 66.5, 15.1 pF
     - yes
   * - fast_hot_low_supply
     - 508.6 us
     - 88.6 deg
     - 74.8 deg
     - 5.31 nS, 65.2, 15.1 pF
     - yes
   * - slow_passives_bcs
     - 395.5 us
     - 88.3 deg
     - 73.8 deg
     - 6.15 nS, 66.5, 13.6 pF
     - no, 1.1 % short
   * - fast_passives_wcs
     - 578.8 us
     - 89.0 deg
     - 76.5 deg
     - 5.13 nS, 65.2, 16.6 pF
     - yes

cspa
~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - cspa_open_loop_gain (66 dB)
     - cspa_margin 5 and 10 pF (45 deg)
     - servo_margin fast and normal (45 deg)
     - pole_zero_charge (49.4 to 54.6 fC)
     - Input level, f0
     - Met
   * - slow_cold
     - 74.0 dB
     - 75.2, 82.6 deg
     - 54.8, 83.9 deg
     - 52.4 fC
     - 354 mV, 1.54 nA
     - yes
   * - fast_hot_low_supply
     - 74.4 dB
     - 74.4, 81.8 deg
     - 58.9, 92.2 deg
     - 50.6 fC
     - 221 mV, 1.15 nA
     - yes
   * - slow_passives_bcs
     - 67.9 dB
     - 76.7, 83.6 deg
     - 54.3, 83.5 deg
     - 52.3 fC
     - 352 mV, 1.45 nA
     - yes
   * - fast_passives_wcs
     - 77.0 dB
     - 72.8, 80.9 deg
     - 60.9, 92.4 deg
     - 51.1 fC
     - 224 mV, 1.36 nA
     - yes

The input sits at 352 to 354 mV at the two slow crossings, above the plan's 0.15 to 0.30 V. In the first run, on the core's working copy, fast_hot_low_supply gave no accepted figure: in normal mode with 5 nA sourced, the servo's loop gain was -1.1 dB at 1 Hz and fell from there (+1.0 dB at fast), so the measure of its crossing failed (f0 was 0.59 nA there, against 1.15 nA now). That was read with ``build/dev/crossings_cspa_servo.sp``, the cspa deck's loop part with the gain at 1 Hz printed, by ``signoff sim build/dev/crossings_corners.toml cspa_servo --corner fast_hot_low_supply,fast``. The other three crossings met every row in that run too.

gain
~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code, and its 13 fC peaking time at 5 pF
     - gain at 5 and 10 pF (4 to 6 mV/fC)
     - peaking_time at 5 and 10 pF (0.8 to 1.2 us)
     - CSPA open-loop gain
     - Met
   * - slow_cold
     - 3, 0.993 us
     - 4.93, 4.90 mV/fC
     - 0.993, 1.029 us
     - 74.0 dB
     - yes
   * - fast_hot_low_supply
     - 3, 1.020 us
     - 4.87, 4.84 mV/fC
     - 1.020, 1.064 us
     - 74.3 dB
     - yes
   * - slow_passives_bcs
     - 7, 0.994 us
     - 4.38, 4.34 mV/fC
     - 0.994, 1.030 us
     - 68.1 dB
     - yes
   * - fast_passives_wcs
     - 0, 1.016 us
     - 5.42, 5.40 mV/fC
     - 1.016, 1.057 us
     - 76.4 dB
     - yes

At every crossing a code lands the 13 fC peaking time at 5 pF within 2 % of 1.0 us. The passive crossings take the end codes, 7 and 0: at slow_passives_bcs code 7 is the last, and reaches 0.994 us.

In the first run, on the core with its wire loads before 68d7cfb, slow_passives_bcs failed: the search stepped from code 3 (0.826 us) to code 6 (0.949 us), and ngspice found no operating point on code 7 (timestep too small after gmin and source stepping). The failure was numerical: direct ngspice runs of signoff's netlist (``build/dev/crossings_diag``) converge on code 7 at 1 C instead of 0 C, at 1.085 V instead of 1.08 V, with VR2 10 % higher, or with ``noopiter`` or ``gmin=1e-11`` in the options, all to the same levels as code 6. With ``noopiter`` added to the ``[spice]`` options (``signoff sim build/dev/crossings_noopiter_corners.toml gain --corner slow_passives_bcs``) that bench gave the figures of the table above. The other three crossings gave 4.93 and 4.90, 4.88 and 4.85, 5.44 and 5.42 mV/fC on the same codes.

Swing at 66 fC
--------------

VR2 is 5 uA from the bias block into an rppd, so it moves with the resistor corner, and the gain after trim moves with it. ``crossings/swing.sp`` holds the whole channel, finds the die's code by the same search as the gain bench, and applies 13, 66 and 100 fC at 5 pF. Linearity is the swing per fC against that at 13 fC, read at the CSPA's ``out``, at ``pzout`` and at ``shout``. The crossings are from ``make crossings CROSSING_BENCHES="swing"``, the corners from ``signoff sim crossings/kamfe.toml swing --corner tt,slow,fast -j 2 --out build/crossings_corners``, all from the schematic with the core's working copy without its wire loads.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Code
     - VR2
     - pzout low point at 66 fC (row swing_pzout_room, 150 mV or more)
     - shout top at 66 fC
     - Linearity at 66 fC: out, pzout, shout
     - shout at 100 fC
   * - tt
     - 3
     - 450 mV
     - 221 mV
     - 475 mV
     - -1.0 %, +0.5 %, +0.3 %
     - +0.3 %
   * - slow
     - 0
     - 488 mV
     - 245 mV
     - 502 mV
     - -3.6 %, -2.5 %, -2.4 %
     - -6.5 %
   * - fast
     - 7
     - 411 mV
     - 211 mV
     - 440 mV
     - -1.1 %, +1.3 %, +0.8 %
     - +0.9 %
   * - slow_cold
     - 3
     - 446 mV
     - 216 mV
     - 478 mV
     - -1.1 %, +0.2 %, 0.0 %
     - -0.9 %
   * - fast_hot_low_supply
     - 3
     - 453 mV
     - 231 mV
     - 468 mV
     - -0.6 %, -0.3 %, +0.3 %
     - +0.2 %
   * - slow_passives_bcs
     - 7
     - 400 mV
     - 204 mV
     - 428 mV
     - -6.0 %, -4.8 %, -4.8 %
     - -11.9 %
   * - fast_passives_wcs
     - 0
     - 502 mV
     - 253 mV
     - 507 mV
     - -0.6 %, +0.1 %, +0.3 %
     - +0.3 %

``pzout`` keeps 204 mV or more at 66 fC everywhere, 54 mV above the plan's 0.15 V, and the chain bench shows the amplifiers linear down to 88 mV. Where the pulse is linear, ``out`` reads about 1 % low at 66 fC, because Mf already discharges it at the peak. The compression at slow transistors and 1.08 V is the same at ``out``, ``pzout`` and ``shout``, so it arises in the CSPA: the core's high node, which drives ``out`` through its follower, reaches 0.79 to 0.82 V under 1.08 V (read once with the deck's earlier development copy), and Cf at bcs makes the step larger. The cspa bench agrees: its 66 fC step at slow_passives_bcs is 137.6 mV against 5.08 times its 13 fC step of 28.8 mV.

A copy of the amplifiers_ac deck with VR2 and the code as parameters (``build/dev/crossings_amplifiers_ac.sp``, not committed, run by ``signoff sim build/dev/crossings_corners.toml amplifiers_vr2 --corner C --at vr2_level=V --at code=K``) gave the two loops at their own VR2 and code: 78.7 and 79.7 deg at slow_passives_bcs (0.3997 V, code 7), 80.9 and 80.5 deg at fast_passives_wcs (0.5022 V, code 0), 81.8 and 81.9 deg at slow (0.4875 V, code 0), 77.9 and 78.2 deg at fast (0.4115 V, code 7). At slow_passives_bcs the shaper OTA's tail node sits at 105 mV, against 112 mV of saturation voltage of its tail device; the OTA alone as a follower still tracks to within 0.6 mV with its inputs down to 0.32 V (a direct ngspice run of ``build/dev/crossings_diag/ota_cm.sp`` at ss, 0 C, 1.08 V and bcs).

Misses and their causes
-----------------------

.. list-table::
   :header-rows: 1

   * - Bench and row
     - Crossing
     - Cause
     - Proposed change
   * - bias, bias_vr2
     - slow_passives_bcs (0.3997 V), fast_passives_wcs (0.5022 V)
     - VR2 is 5 uA into an rppd. From bcs at 0 C to wcs at 70 C the resistor alone moves by x1.237 (x1.222 of corner and 1.2 % of temperature), and the reference and mirrors add 1.6 %: 0.47 % from the bench reference's 10 MOhm shunt and 1.1 % in the mirrors, half of it because the reference sink's cascode has 69 mV across it at slow transistors and 1.08 V. The total, x1.257, is wider than the row's x1.25, so no resistor value puts both crossings inside.
     - None in the circuit: VR2 follows rppd on purpose, because the trimmed gain, and with it the swing at ``pzout``, follows it too, and both ends keep ``pzout`` at 204 mV or more at 66 fC with the amplifiers linear. The row is not eased; the two crossings stand in ``signoff/pending`` as ``crossing_bias_vr2``.
   * - gain, gain and peaking_time
     - slow_passives_bcs, first run only
     - ngspice found no operating point of the channel on code 7; numerical, since it converges 1 C or 5 mV away, and on the core of 68d7cfb.
     - ``noopiter`` in the ``[spice]`` options of ``signoff/kamfe.toml``, which converged there.
   * - restorer, restorer_time_constant
     - slow_passives_bcs (395.5 us)
     - The hold capacitor is 10 % low at bcs (13.6 pF) while the OTA's weak-inversion gm is highest at 0 C (6.15 nS).
     - Mended: the hold capacitor is 15.75 pF in ``kamfe_blr``. ``signoff sim crossings/kamfe.toml restorer --corner slow_passives_bcs`` then gives 415 us, and ``--corner tt`` 494 us; fast_passives_wcs was not run again (608 us by scaling).
   * - cspa, all six rows
     - fast_hot_low_supply, first run only
     - In normal mode with 5 nA sourced, the servo's loop gain was -1.1 dB at 1 Hz and fell from there, so the measure failed; +1.0 dB at fast. With the core of 68d7cfb (f0 1.15 nA instead of 0.59) it measures 92 deg.
     - The row ``servo_margin_normal_low_supply`` (below), in ``signoff/kamfe.toml``, keeps the low supply at fast in CI.
   * - no row (swing)
     - slow, slow_passives_bcs
     - The CSPA's high node reaches 0.79 to 0.82 V under 1.08 V, so ``out`` is 3.6 to 6.0 % short at 66 fC.
     - More room above the high node in ``kamfe_core``, for example a lower input level than its 352 mV at slow transistors.

The row of ``signoff/kamfe.toml`` that keeps the fast transistors at the low supply in CI for the servo:

.. code-block:: toml

   [[spec]]
   name = "servo_margin_normal_low_supply"
   figure = "cspa.pm_servo_normal_deg"
   min = 45
   unit = "deg"
   at = {vdd = 1.08}
   corners = ["fast"]
   reason = "fast transistors at the low supply, where the servo's loop gain once fell below 1 at 1 Hz"
   about = "Phase margin of the leakage servo in its normal mode at 1.08 V, worst of no leakage and 5 nA each way (transistors)"

With the drawn core
-------------------

After the shaper went to half its impedance level (commit ac2323b), the benches below ran once more at the four crossings, with the extracted core and the other blocks as schematics: ``make crossings CROSSING_BENCHES="amplifiers_ac amplifiers_trim chain gain swing" CROSSING_JOBS=6`` and ``make crossings CROSSING_BENCHES="stability noise tail leakage" CROSSING_JOBS=7``, on commit 52f5734. Every row was met. The table gives the range over the four crossings, and the crossing of the worst figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Range over the crossings
     - Worst at
     - Limit
   * - gain, 5 / 10 pF (mV/fC)
     - 4.32 to 5.41
     - slow_passives_bcs, 10 pF (code 7)
     - 4 to 6
   * - peaking_time (us)
     - 0.997 to 1.067
     - fast_passives_wcs, 10 pF
     - 0.8 to 1.2
   * - chain_gain (mV/fC)
     - 4.91 to 4.95
     - fast_hot_low_supply
     - 4 to 6
   * - pzamp_margin / shaper_margin (deg)
     - 79.8 to 82.3 / 74.0 to 78.4
     - slow_passives_bcs
     - 45
   * - trim_step (%)
     - 5.47 to 5.55
     - fast_passives_wcs
     - 6
   * - swing_pzout_room (mV)
     - 206.6 to 258.9
     - slow_passives_bcs
     - 150
   * - tail_13fc / tail_66fc (%)
     - 0.33 to 1.10 / 0.26 to 0.80
     - fast_passives_wcs
     - 2
   * - tail_13fc_mismatch, 10 samples, mean plus 3 sigma (%)
     - 0.23 to 1.38
     - fast_passives_wcs
     - 2
   * - enc_5pf / enc_10pf (e)
     - 622 to 727 / 676 to 790
     - fast_hot_low_supply
     - 800 / 900
   * - shift_pos / shift_neg (mV)
     - 0.02 to 0.18
     - fast_passives_wcs
     - 10
   * - pm_cspa / pm_pzamp / pm_shaper / pm_blr (deg)
     - 73.2 to 76.1 / 83.3 to 88.2 / 74.5 to 77.3 / 74.3 to 76.9
     - fast_passives_wcs (pm_cspa), slow_passives_bcs (the rest)
     - 45
   * - pm_leak (deg)
     - 48.8 to 58.0
     - slow_passives_bcs
     - 45

Not run yet
-----------

The baseline, channel, power and start-up benches have not run at the crossings. The block benches hold VR2 at 0.45 V and the code at 3, so their figures at the crossings are of those conditions, and the swing and amplifier runs above stand in for the die's own VR2 and code. The first runs above were on the schematic core; the section before this one gives the drawn core.
