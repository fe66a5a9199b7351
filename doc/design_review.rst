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
     - pending: ``bench/gain.sp`` not built
   * - Leakage-servo current shows as a 2 % tail 35 to 90 us after the peak
     - serious
     - N copies of the servo's output device into ``vg2``; tail record of 300 us
     - pending: ``bench/tail.sp`` not built
   * - CSPA open-loop gain of 45 to 50 dB loses 7 to 13 % of the gain at slow and 10 pF
     - serious
     - 66 dB or more through a high node and a source follower into ``out``
     - pending: ``bench/stability.sp`` and ``bench/gain.sp`` not built
   * - Drain-induced barrier lowering of Mpz leaves a pole-zero residual
     - minor
     - L of 20 um or more for Mf and Mpz, VR2 kept low
     - pending: tail bench not built
   * - ENC table left out Rf2 at ``vg2``
     - minor
     - table corrected
     - pending: ``bench/noise.sp`` not built
   * - Injector's opposite pulse takes ``shout`` 97 mV below the baseline
     - minor
     - clean recovery before the next strobe
     - pending: ``bench/channel.sp`` not built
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
     - pending: ``mismatch_tail`` in the pending list
   * - Tail, noise and hits run with one leakage polarity only, so missing sinking copies go unseen
     - serious
     - tail and noise with 5 nA each way, worse figure reported; channel run once with reversed leakage
     - pending: ``leakage_polarity`` in the pending list
