Channel model
=============

``model/kamfe_channel.sv`` is a real-number SystemVerilog model of one channel, for records too long for the transistors (the threshold S-curve, the sequencer's logic bench). It runs in Icarus (``iverilog -g2012``) and follows the signal path of the architecture stage by stage. Every parameter comes from block simulations at one corner, made by ``bench/model.py``, and never from the peaks that the model is compared with.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``vinj``
     - input, real
     - injector level (V)
   * - ``vth``
     - input, real
     - discriminator threshold (V)
   * - ``vblr``
     - input, real
     - baseline (V)
   * - ``strobe``
     - input
     - injector strobe: Cinj times ``vinj`` on the rising edge, the opposite charge on the falling edge
   * - ``settle``
     - input
     - restorer's fast mode while high
   * - ``trim[2:0]``
     - input
     - peaking-time code
   * - ``hit``
     - output
     - discriminator output
   * - ``shout``
     - output, real
     - shaper output (V)

The task ``deposit(charge_fc)`` puts a detector charge on the input. A positive charge gives a positive pulse at ``shout``, as a positive ``vinj`` does.

The parameters are read at time 0 from the file named by ``+params=FILE``, one ``name = value`` a line, with ``#`` for comments. Without the plusarg the model reads ``model/typical.params``, which ``make model-params`` writes from the model bench at tt. A missing, unknown, repeated or garbled parameter stops the simulation. ``+seed=N`` seeds the noise (1 by default) and ``+noise=0`` switches it off.

Equations
---------

The model advances at a fixed step of 20 ns. A charge Q arriving on the input steps the CSPA's output v, its level above rest, from v0 to L_cspa(v0 + Q / Cf), where L_cspa is the CSPA's swing limit (below). Mf carries f0 (1 - exp(-v / Ut)), and exp(v / Ut) - 1 decays exactly with the time constant Ut Cf / f0. Above about 5 Ut Mf carries only f0 and ``out`` drains linearly, then exponentially near rest. The model uses that solution directly, so it holds for any charge of either sign.

The N units of Mpz and Cpz hand N times the charge that the CSPA passes to ``vg2``. N cancels in the real-pole amplifier's gain, so the model drives it with that charge, Cf times the step of v, as an impulse, plus the pole-zero residual e times Mf's current::

    i(t) = Cf (v - v0) delta(t) + e i_f(t)

The charge that the CSPA cannot pass at the top of its swing is dropped, so the model's peak is right and its tail after such a charge is not.

The real-pole amplifier is a transresistance R with its own pole and the lag of its OTA, and the shaper is a gain G with its two poles::

    b_pz p'' + a_pz p' + p = R i          (pzout = VR2 - L_pz(p))
    b_sh y'' + a_sh y' + y = G L_pz(p)
    shout = vblr + offset + L_sh(y) + h
    h' = -(L_sh(y) + h) / tau_blr          (tau_blr,fast while settle is high)

These four states take a fourth-order Runge-Kutta step. The restorer's high-pass acts on the limited output, as the hold capacitor's loop does. The CSPA's swing and each amplifier's swing is a smooth limit with its own swing S and knee k, for the amplifiers in each direction::

    L(x) = x / (1 + (|x| / S)^k)^(1 / k)

The discriminator sets ``hit`` when ``shout`` exceeds ``vth`` plus its offset, after its delay. The trim code scales Cf2 and the shaper's two capacitors by (0.8 + 0.0575 code) of nominal, so a code other than the one of the parameter file moves the real-pole amplifier's slower root by the capacitor ratio, and the shaper's a and b by the ratio and its square.

Noise is a white charge at each step into the real-pole amplifier. At time 0 the model sums the squares of its own response to a unit charge over 80 us and scales the white charge so that the rms at ``shout`` equals the .noise figure. The noise therefore has the spectrum of the chain's impulse response, which is close to the shaper's output spectrum but not the exact mix of series and parallel noise.

Parameters
----------

The typical column is ``model/typical.params`` as ``make model-params`` wrote it from the model bench at tt on commit f05c38a, with the extracted core and the other blocks' schematics.

.. list-table::
   :header-rows: 1

   * - Name
     - Symbol
     - Source
     - Typical
   * - ``trim_code``
     - code0
     - the die's code, found by ``bench/trim_search.inc`` in ``bench/model_chain.sp`` and ``bench/model_peaks.sp``
     - 3
   * - ``ut_v``
     - Ut
     - kT/q at the corner's temperature
     - 25.86 mV
   * - ``cf_f``
     - Cf
     - real part of charge over ``out`` from 100 kHz to 1 MHz, AC of the whole channel (``bench/model_chain.sp``)
     - 484.3 fF
   * - ``f0_a``
     - f0
     - current into ``vg2`` of the core alone against ``vg2``, operating points from the level of ``out`` to beyond VR2 (``bench/model_core.sp``): a unit's current at 5 Ut over 1 - exp(-5)
     - 1.714 nA
   * - ``pz_residual``
     - e
     - the same sweep: a unit's current at VR2 over f0, less 1
     - 0.0057
   * - ``pz_gain_ohm``, ``pz_a_s``, ``pz_b_s2``
     - R, a_pz, b_pz
     - ``pzout`` over a current into ``vg2``, the real-pole amplifier alone with a 2 pF stand-in for Cpz and loaded by the shaper, at the die's code, times the core's charge into ``vg2`` over 13 fC (``bench/model_blocks.sp``, ``bench/model_core.sp``), 20 kHz to 2 MHz
     - 1.686 MOhm, 435.3 ns, 0.0099 us2
   * - ``shaper_gain``, ``shaper_a_s``, ``shaper_b_s2``
     - G, a_sh, b_sh
     - ``shout`` over its input, the shaper alone driven through 50 Ohm with its hold level from a source, at the die's code, 20 kHz to 2 MHz
     - 4.413, 839.4 ns, 0.2433 us2
   * - ``blr_tau_s``, ``blr_fast_tau_s``
     - tau_blr
     - the high-pass left in ``shout`` over ``pzout`` below 2 kHz (normal) and 200 kHz (``settle`` high), AC of the whole channel
     - 511 us, 62.4 us
   * - ``baseline_offset_v``
     - offset
     - ``shout`` less ``vblr`` at the channel's operating point
     - -0.29 mV
   * - ``pz_swing_v``, ``pz_knee``, and ``_back``
     - S, k
     - ``pzout`` against a current into ``vg2``, the real-pole amplifier loaded by the shaper, DC sweep (``bench/model_blocks.sp``)
     - 0.441 V (k 70), back 0.612 V (k 23)
   * - ``shaper_swing_v``, ``shaper_knee``, and ``_back``
     - S, k
     - ``shout`` against ``pzout`` from a source, the shaper alone with ``vhold`` held, DC sweep
     - 0.913 V (k 22), back 0.228 V (k 2.2)
   * - ``disc_offset_v``
     - 
     - input at which ``hit`` rises through half the supply less ``vth``, DC sweep of the discriminator
     - -0.05 mV
   * - ``disc_delay_s``
     - t_d
     - a ramp of 0.1 V/us through ``vth``, transient of the discriminator
     - 44.5 ns
   * - ``cinj_f``
     - Cinj
     - current into a held input over ``vinj`` at 100 kHz, strobe low, AC of the injector
     - 101.4 fF
   * - ``noise_v``
     - sigma
     - rms at ``shout`` from .noise of the whole channel, 1 Hz to 10 GHz, the worse of 5 nA drawn and sourced
     - 0.438 mV
   * - ``cspa_swing_v``, ``cspa_knee``
     - S, k
     - charge into ``vg2`` within 1 us of steps of 13 to 450 fC against the 13 fC one's, transient of the core alone (``bench/model_core.sp``)
     - 0.575 V, k 5.6

Each fit of the AC data is a least-squares fit of the stage's inverse response, each point counted by its relative error and by the pulse's own spectrum, so the fit holds where the peak is made. Counted evenly, the same two-pole forms left the model's peak 4 % high at typical. The amplifiers' S and k go through the points where the DC output has fallen to 98 % and 90 % of its linear value. The CSPA's come from its charge steps, which give too few points for that, so the knee is the one at which the S of each compressed step agree best. The CSPA's swing is read from the charge into ``vg2`` and not from the step of ``out``, because Mf's transcapacitance moves with v and the step of ``out`` is not linear in the charge even where the charge into ``vg2`` is. Without it the model's 66 fC peak was 2.6 % high at slow.

Bench
-----

``bench/model.py`` is the ``model`` bench of the signoff configuration. At the run's corner it runs four decks, two ngspice processes at a time: ``bench/model_chain.sp`` (trim search, operating point, AC in both restorer modes, .noise in both leakage directions), ``bench/model_peaks.sp`` (trim search and the shaper peak at 13, 33 and 66 fC from the bench capacitor at 5 pF, 11 us each), ``bench/model_blocks.sp`` (the amplifiers' AC and DC sweeps at the die's code, the discriminator and the injector, each block alone, started once the chain's search has found the code) and ``bench/model_core.sp`` (the core's current into ``vg2`` and its charge steps). The channel decks start from the settled operating point and put the charge 5 us into each record. It writes the parameters to ``model.params`` in its run folder, and at tt, when ``make model-params`` asks for it, also to ``model/typical.params``. It then runs the model at the three charges and prints ``peak_error_13fc_pct`` and its neighbours as the absolute difference from the transistors in % of the transistors' peak, with the signed difference beside them.

The S-curve fires 40 strobes at each of 25 injector levels through the sequencer (period 100, width 50, window 1 to 95 cycles at 10 MHz), 1000 events in all, with noise and seed 1, at the bench's 215 mV threshold. The levels span 4 sigma either side of the charge whose noiseless peak meets the threshold. The hit fractions are fitted with a normal distribution by probit maximum likelihood, and the bench prints ``scurve_50pct_fc`` and ``scurve_width_fc``, the 10 to 90 % width, 2.563 sigma. With 1000 events the width itself scatters by about 10 % from one noise sequence to another: at typical, two sequences gave 0.269 and 0.308 fC.

Results
-------

Model against transistors at 5 pF, at the die's code, from the ``model`` bench of ``.ci/run`` on a clean clone of commit 7760cfa. The transistor peaks come from the channel with the extracted core and the other blocks as schematics, the rest from the model on parameters of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Typical
     - Fast
     - Limit
   * - Trim code
     - 0
     - 3
     - 7
     - 
   * - 13 fC peak, transistors / model (mV)
     - 68.33 / 67.83
     - 62.02 / 62.36
     - 55.21 / 56.18
     - 
   * - 33 fC peak, transistors / model (mV)
     - 173.27 / 171.92
     - 158.02 / 158.29
     - 141.20 / 142.55
     - 
   * - 66 fC peak, transistors / model (mV)
     - 339.99 / 339.93
     - 316.84 / 316.54
     - 283.88 / 285.04
     - 
   * - Peak error, 13 / 33 / 66 fC (%)
     - 0.74 / 0.78 / 0.02
     - 0.55 / 0.17 / 0.09
     - 1.75 / 0.96 / 0.41
     - 5
   * - Noise at ``shout``, .noise from 1 Hz to 10 GHz (mV rms)
     - 0.448
     - 0.438
     - 0.463
     - 
   * - Noise in charge at the model's gain (fC rms)
     - 0.086
     - 0.091
     - 0.107
     - 
   * - S-curve 50 % point (fC, model)
     - 11.94
     - 13.62
     - 16.19
     - 
   * - S-curve width, 10 to 90 % (fC, model)
     - 0.208
     - 0.229
     - 0.279
     - 0.3 (stretch)

The S-curve's width meets the stretch row at every corner since the noise is held to the project's 700 e: at fast, where the gain is lowest and the noise highest, 0.107 fC rms makes 0.275 fC of width, and the fit of 1000 events read 0.279 fC. The 50 % point follows the gain at each corner, because the threshold is held at 215 mV.

The planted fault ``tests/faults/pzamp_bias_length.patch`` starves the real-pole amplifier. Its DC sweep then limits ``pzout``'s swing, which the model applies as a static clip, while in a pulse the transistors go past it: the 66 fC peak errs by 9.61 % at typical and 2.09 % at slow, and at fast the sweep of ``pzout`` turns back, so the bench refuses the fit and gives no figure (``signoff sim signoff/kamfe.toml model --corner slow,tt,fast`` on a patched copy). A run with no figure is no catch, so the fault is judged on the channel's gain, which the slip takes to 6.68 mV/fC at typical since the amplifiers run on 10 uA (``signoff sim signoff/kamfe.toml gain --corner slow,tt,fast`` on a patched copy).

Not modelled
------------

The detector leakage and the leakage servo are left out, because the servo holds Mf's current at zero and its copies cancel it at ``vg2``. The discriminator's hysteresis is not in the model either, and the CSPA's swing applies to its rise only, because the injector's opposite charge stays well inside its fall. ``tests/model`` holds the tests of the extraction and of the model (``python3 -m unittest discover -s tests/model``).
