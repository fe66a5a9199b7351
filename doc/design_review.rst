Design review
=============

The plan was reviewed before design work. The cases below held for the plan. Each names the fix and the run that covers it, or says that the run is not built yet. Figures of these runs are in the README's results.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Injector switch as a PMOS from ``vinj`` conducts picoamperes at 195 mV, so later strobes carry almost no charge
     - blocking
     - two NMOS switches driven full swing from ``vdd`` with non-overlapping phases; ``strobe`` at 0 in the operating point
     - ``bench/inject.sp``, rows inject_charge and inject_plate at every corner
   * - Baseline restorer slews ``vhold`` for 7 to 10 ms after power-up
     - blocking
     - fast mode of the restorer and the leakage servo while ``settle`` is high; the sequencer drives ``settle`` during reset
     - ``bench/startup.sp``, row startup at every corner, and own rows startup_baseline_error and startup_baseline_error_reversed (see finding 10 below)
   * - Peaking time leaves the 0.8 to 1.2 us window at the crossings
     - serious
     - 3-bit trim on the three time-constant capacitors, one code per die nearest 1.0 us
     - ``bench/trim_search.inc`` picks the die's code in every deck that depends on the pulse shape and prints it; row peaking_time at every corner in ``bench/gain.sp``; the crossings in ``doc/crossings.rst``
   * - Leakage-servo current shows as a 2 % tail 35 to 90 us after the peak
     - serious
     - N copies of the servo's output device into ``vg2``; tail record of 300 us
     - ``bench/tail.sp``, rows tail_13fc and tail_66fc at every corner, 300 us after the peak, printing when the worst point occurs
   * - CSPA open-loop gain of 45 to 50 dB loses 7 to 13 % of the gain at slow and 10 pF
     - serious
     - 66 dB or more through a high node and a source follower into ``out``
     - ``bench/cspa.sp``, own row cspa_open_loop_gain at every corner; ``bench/stability.sp`` prints the CSPA's open-loop gain from the double injection in the channel
   * - Drain-induced barrier lowering of Mpz leaves a pole-zero residual
     - minor
     - L of 20 um or more for Mf and Mpz, VR2 kept low
     - ``bench/cspa.sp`` prints the pole-zero residual into ``vg2`` after 13 and 66 fC; rows tail_13fc and tail_66fc; the run with the restorer and the servo frozen is not built
   * - ENC table left out Rf2 at ``vg2``
     - minor
     - table corrected
     - ``bench/noise.sp``, rows enc_5pf and enc_10pf, with the largest contributions printed by ``bench/noise_contributions.py`` (Rf2 about 230 e in ``signoff sim signoff/kamfe.toml noise --corner tt``, schematic)
   * - Injector's opposite pulse takes ``shout`` 97 mV below the baseline
     - minor
     - clean recovery before the next strobe
     - the channel bench prints the minimum of ``shout`` and the baseline before each strobe; with reset held 60 us the baseline sits within 1 mV of ``vblr`` (design notes, Benches)
   * - Start-up run with a running 10 MHz clock takes an hour a corner
     - minor
     - sequencer in reset with its clock stopped during the start-up run
     - ``bench/startup.sp`` stops the clock in reset and again a few cycles after ``settle`` falls
Second review
-------------

A second review of the plan and the first landing found ten more cases, numbered 10 to 19 as in the review.

.. list-table::
   :header-rows: 1

   * - Finding
     - Fix
     - Covered by
   * - 10, start-up bench never releases reset
     - fast modes of the restorer and the servo sized to finish within 0.5 ms at slow; the bench releases reset 0.5 ms after the ramp
     - ``bench/startup.sp``: row startup and own rows startup_baseline_error and startup_baseline_error_reversed (at most 5 mV, 20 us after the release with ``settle`` low) at every corner
   * - 11, pole-zero pair never simulated with mismatch
     - Mf and each Mpz unit 2/60 um (120 um2 of gate)
     - own row tail_13fc_mismatch: ``bench/tail.sp`` with 10 fixed-seed samples at typical, mean plus 3 sigma at most 2 %; row offset_sigma with 30 samples
   * - 12, one leakage polarity in tail, noise and hits
     - tail and noise with 5 nA each way, the worse reported with the worst point's time; channel once with the leakage reversed
     - rows tail_13fc, tail_66fc, enc_5pf, enc_10pf; own rows hits_reversed_leakage and misses_reversed_leakage
   * - 13, trim unknown through reset
     - every sequencer output follows reset without a clock edge
     - ``bench/reset`` (row reset_unknown: no unknown output bit with the clock stopped in reset); ``tests/rtl`` directed test; ``bench/startup.sp`` with the clock stopped in reset
   * - 14, hits counted per edge
     - each strobe counts once, at its first hit in the window; further hits go to ``extra_hits``
     - ``bench/logic`` around the sequencer and the model (rows logic_failures and logic_checks, a strobe hit twice and one missed read 3 of 4 with one extra hit); ``tests/rtl`` directed test; own row cosim_extra_hits in ``bench/cosim.sp``; the logic fault ``tests/faults/logic_window_close.patch``
   * - 15, the sequencer runs once per ngspice process
     - the channel bench is a command: one run finds the code, each case runs in its own process with the code in the input vector
     - ``bench/channel.py``, rows hits, misses, hits_typical, misses_typical, latency and the reversed-leakage rows at every corner; its tests in ``tests/bench/test_channel.py``
   * - 16, start-up run with the clock left running
     - clock stopped in reset and again a few cycles after ``settle`` falls; one case a run
     - ``bench/startup.sp``; the CI wall time is recorded in each closing note
   * - 17, trim raises the gain at slow
     - gain centred at 4.9 mV/fC at typical, VR2 at 0.45 V, threshold from the typical gain
     - row gain at every corner on the die's code, which ``bench/gain.sp`` prints; the swing bench of the crossings (``crossings/swing.sp``)
   * - 18, fast-mode loops never checked for stability
     - servo fast mode about 5 times its normal transconductance; both loops measured in both modes
     - ``bench/stability.sp``, rows pm_blr and pm_leak (worse of ``settle`` high and low), and own rows servo_margin_fast, servo_margin_normal and servo_margin_normal_low_supply in ``bench/cspa.sp``
   * - 19, common-centroid arrangement invisible to every check
     - Mf and Cf in the middle of their arrays with dummies at the ends
     - ``layout/centroid.py`` in ``make test`` with its tests in ``tests/layout``; the layout fault ``tests/faults/layout_mpz_source.patch`` (caught by LVS)

Third review
------------

A third review read the landed netlists, benches, model and drawn core with short runs on copies of the project, and found 21 more cases, numbered 20 to 40 as in the review; case 41 came from a later reading of the datasheet. The figures of the failing cases are in the review itself; the rows named here print the figures of the fix.

.. list-table::
   :header-rows: 1

   * - Finding
     - Fix
     - Covered by
   * - 20, noise band cut at 100 MHz
     - the noise bench integrates from 1 Hz to 10 GHz and prints the shares below 1 kHz and above 10 MHz; a real pole on ``shout`` outside the shaper's loop
     - ``bench/noise.sp``, rows enc_5pf and enc_10pf, and the own row enc_5pf_margin (700 e), in ``signoff/kamfe.toml`` and ``signoff/kamfe_schematic.toml``
   * - 21, ENC signed on the extracted core though bound to the schematic
     - the ENC and the offset sigma judged on the schematic as well; designed decoupling of ``f0_drain`` broke start-up at slow and is not landed, and the margin came instead from the amplifiers' bias, their mirror loads and a 250 Hz VR2 filter (``doc/design_notes.rst``)
     - ``signoff/kamfe_schematic.toml`` (no layout key): rows enc_5pf, enc_10pf, enc_5pf_margin and offset_sigma
   * - 22, one supply and one ground
     - input ground ``vssi``, analog ``vdda``/``vssa`` and switching ``vddd``/``vssd``; the detector returns to ``vssi``
     - ``bench/rails.sp``: own rows rails_vdda, rails_vssa, rails_vddd and rails_vssd at every corner
   * - 23, servo class-AB idle not controlled
     - idle held near 0.3 nA by saturated devices; not landed after three attempts, because no sg13_lv NMOS carrying it keeps 4 Ut at fast and one driven gate made the loop gain swing with the conducting side (``doc/design_notes.rst``)
     - ``bench/servo.sp``: own rows servo_idle_low and servo_idle_high at every corner, missed (``signoff/pending``)
   * - 24, fast-mode switch leaks into the hold node
     - the switched current spills to a diode while ``settle`` is low; not landed (attempt 2 in ``doc/design_notes.rst``)
     - ``bench/servo.sp``: own row mf_dc_current at every corner, missed (``signoff/pending``)
   * - 25, servo integrator at its floor at fast
     - every nanoampere node of the servo 4 Ut or more from its rail
     - ``bench/servo.sp``: own rows servo_headroom (100 mV, from a transient) and mf_dc_current at every corner, missed (``signoff/pending``)
   * - 26, drawn input in three pieces
     - ``in``, ``gate`` and ``servo`` side by side at the bottom edge beside M1, 1.7 um apart
     - ``layout/pins.py`` in ``make test`` (every port labelled on its metal, the three inputs within 10 um), with its tests in ``tests/layout``
   * - 27, M1 not drawn for isolation
     - M1 and its cascode in one array with dummies and a closed ring, the replica as its end finger
     - LVS of ``signoff/kamfe_core.toml``; the array is drawn by ``input_array`` in ``layout/kamfe_core.py``
   * - 28, fill may land beside the matched arrays
     - nofill over the matched arrays, M1 and the input lines, cut clear of the devices on Activ and GatPoly, which Magic reads as obstructions
     - ``layout/kamfe_core.py``; LVS of ``signoff/kamfe_core.toml`` with the nofill drawn
   * - 29, one via stack per rail
     - via arrays at both ends of every rail; the input row's rail 1.5 um of Metal1 with twelve vias a level at each end, 0.67 mV from M1's source to the ``vssi`` label at the high corner, by hand (comment in ``draw_rail``)
     - DRC and LVS of ``signoff/kamfe_core.toml``
   * - 30, the core's script is a channel router
     - rewritten by hand: banks in nine rows, tracks named per channel, straight stubs, no router or netlist reader
     - ``layout/kamfe_core.py``
   * - 31, tail reference drift unbounded
     - the drift of the no-charge reference is judged
     - ``bench/tail.sp``: own row reference_drift at every corner
   * - 32, threshold not set for 13 fC at each corner
     - the channel command sets ``vth`` at the level of the corner's own 13 fC pulse
     - ``bench/channel.py`` prints threshold_mv and threshold_fc_typical at every corner
   * - 33, model's amplifier parameters fitted on the whole chain
     - the gains and poles from runs of the amplifiers alone
     - ``bench/model.py`` fits the real-pole amplifier and the shaper from ``bench/model_blocks.sp`` at the die's code; rows model_13fc, model_33fc and model_66fc
   * - 34, core area
     - half the area or less, MIM over the rows
     - figure ``kamfe_core.area_um2`` of ``signoff/kamfe_core.toml``
   * - 35, trim search accepts a dead state
     - each search run starts with ``settle`` high after the operating point and loads its code inside it; a pulse under half its expected height or outside 0.5 to 2 us stops the deck
     - ``bench/trim_search.inc`` in every deck that depends on the pulse shape; own row trim_codes_equal from the channel command at every corner
   * - 36, ``vssa`` and ``vssd`` share the substrate
     - the substrate tapped from ``vssi`` only, which is also the channel's substrate pin
     - LVS of the drawn core in ``signoff/kamfe_core.toml``; ``bench/rails.sp``
   * - 37, a ground step row that cancels its own term
     - ``vssa`` stepped with ``vssi`` and the detector's return held
     - ``bench/rails.sp``, which also prints the input ground's own step for the datasheet
   * - 38, ENC budget taken from the wrong netlist
     - budget from the schematic over the whole band: the output pole on ``shout``, 10 uA into each amplifier, longer mirror loads in the OTA and VR2's filter at 250 Hz; the servo's idle and the replica's decoupling are not landed
     - own row enc_5pf_margin (700 e) on both netlists at every corner
   * - 39, a slower VR2 filter breaks start-up
     - the filter resistor bypassed while ``settle`` is high
     - ``bench/startup.sp``, rows startup_baseline_error and startup_baseline_error_reversed
   * - 40, capacitor area beyond the kit's recommendation
     - the cascode filter on PMOS gate capacitance (0.3 mV of leakage shift at fast); the 20 pF source-gate filter stays MIM (31 mV); MIM area printed
     - ``make mim-area``; the bias and VR2 filters with the drawn channel (not built yet)
   * - 41, datasheet silent on reset length after power-up and load on ``shout``; shipped model parameters out of date
     - ``settle`` held 0.5 ms after the supplies; ``shout`` unbuffered, a pad needs a buffer; parameters rewritten
     - datasheet pin table; ``bench/startup.sp``; ``make model-params``

Found while designing
---------------------

The case below was found while the blocks were designed, not by a separate reader, and is kept here because it changed the plan of a block.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Each Mpz unit has about 0.25 V from ``vg2`` down to ``out`` and so draws about f0 out of ``vg2`` at rest, 7 nA for four units, on top of the N times the detector leakage that the servo's copies put there
     - minor
     - four copies of the VGF reference current return the pair's constant into ``vg2``; what remains (20 nA at 5 nA of leakage) is 10 mV at ``pzout``, which the restorer removes
     - ``bench/cspa.sp`` prints the DC current into ``vg2`` with no leakage and 5 nA each way; rows shift_pos and shift_neg
