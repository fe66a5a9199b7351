Design review
=============

The plan was reviewed before design work. The cases below held for the plan. Each names the fix and the run that covers it, or says that the run is not built yet.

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
     - pending: ``bench/startup.sp`` not built
   * - Peaking time leaves the 0.8 to 1.2 us window at the crossings
     - serious
     - 3-bit trim on the three time-constant capacitors, one code per die nearest 1.0 us
     - pending: ``bench/gain.sp`` prints the peaking time at 5 and 10 pF on the fixed code 3 (1.26 us at slow and 10 pF in ``signoff run signoff/kamfe.toml``, schematic); the per-die trim search is not built yet
   * - Leakage-servo current shows as a 2 % tail 35 to 90 us after the peak
     - serious
     - N copies of the servo's output device into ``vg2``; tail record of 300 us
     - ``bench/tail.sp``, rows tail_13fc and tail_66fc at every corner, 300 us after the peak, printing when the worst point occurs
   * - CSPA open-loop gain of 45 to 50 dB loses 7 to 13 % of the gain at slow and 10 pF
     - serious
     - 66 dB or more through a high node and a source follower into ``out``
     - ``bench/cspa.sp``, own row cspa_open_loop_gain at every corner, and ``bench/gain.sp``, which prints the open-loop gain inside the channel; ``bench/stability.sp`` is not built yet
   * - Drain-induced barrier lowering of Mpz leaves a pole-zero residual
     - minor
     - L of 20 um or more for Mf and Mpz, VR2 kept low
     - ``bench/cspa.sp`` prints the pole-zero residual into ``vg2`` (0.41 % at 6 us after 13 fC in ``signoff sim signoff/kamfe.toml cspa --corner tt``, schematic); the run with the restorer and the servo frozen is not built yet
   * - ENC table left out Rf2 at ``vg2``
     - minor
     - table corrected
     - ``bench/noise.sp``, rows enc_5pf and enc_10pf, with the largest contributions printed by ``bench/noise_contributions.py`` (Rf2 about 230 e in ``signoff sim signoff/kamfe.toml noise --corner tt``, schematic)
   * - Injector's opposite pulse takes ``shout`` 97 mV below the baseline
     - minor
     - clean recovery before the next strobe
     - ``bench/channel.sp`` prints the minimum of ``shout`` (49 mV in ``signoff sim signoff/kamfe.toml channel --corner tt``, schematic) and the baseline before each strobe, which stays within 2 mV from strobe to strobe; it sits 6 to 8 mV below ``vblr``, listed in ``signoff/pending`` as baseline_in_channel
   * - Start-up run with a running 10 MHz clock takes an hour a corner
     - minor
     - sequencer in reset with its clock stopped during the start-up run
     - pending: ``bench/startup.sp`` not built
   * - Start-up bench never releases ``settle``, so the 0.5 ms reset is untested and ``vhold`` can still be 45 mV low at release
     - serious
     - release reset 0.5 ms after the ramp and require the baseline within 5 mV from 20 us later with ``settle`` low
     - pending: ``bench/startup.sp`` not built (row startup)
   * - Pole-zero pair never simulated with mismatch, so a 1 % tail from unit mismatch goes unseen
     - serious
     - fixed-seed mismatch run of the 13 fC tail held to 2 % at mean plus 3 sigma; minimum gate area on Mf and Mpz
     - own row tail_13fc_mismatch: ``bench/tail.sp`` with 10 fixed-seed samples at typical, mean plus 3 sigma; Mf and each Mpz unit have 120 um2 of gate
   * - Tail, noise and hits run with one leakage polarity only, so missing sinking copies go unseen
     - serious
     - tail and noise with 5 nA each way, worse figure reported; channel run once with reversed leakage
     - ``bench/tail.sp`` and ``bench/noise.sp`` run both directions and report the worse; own rows hits_reversed_leakage and misses_reversed_leakage run the channel with the leakage sourced into the input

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
