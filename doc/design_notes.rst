Design notes
============

Failures met while designing, each with its cause and fix. Unless a note says otherwise, the runs were made at typical with ``signoff sim signoff/kamfe.toml BENCH --corner tt`` (or a private copy of the configuration with the same bench) on the schematic.

Kit behaviour that shaped several blocks
----------------------------------------

- A sg13_lv NMOS in weak inversion gains about 20 % of current from 0.2 to 0.9 V of drain, even at L = 40 um, so its output resistance at nanoamperes is that of an Early voltage of about 1.5 V. The sg13_lv PMOS does not have this. Nanoampere ratios in the core therefore come from PMOS units, and the NMOS sinks of the core, the restorer and the bias block are cascoded.
- Mirrors whose fingers differ in width don't keep their drawn ratio: one 32 um finger carried 7.8 times an 8 um finger, and the OTA drew 63 uA instead of 35. Every mirror of the OTA now uses equal fingers, the restorer's tail reference equal 0.8 um fingers, and an NMOS stack of 16 units runs 2.5 to 3 % below its ratio, which the restorer corrects with 1.025 um units.
- A thin-oxide gate at the supply tunnels about 40 pA/um2. Switches that touch nanoampere nodes (the servo's fast mode) are of minimum size.

Core
----

- **Open-loop gain of 64 dB.** The input device alone held the fold node to about 15 kOhm. An NMOS cascode on the input device and longer sources raised it to 76 dB (``bench/cspa.sp``).
- **Replica 10 to 20 mV off the input level.** The replica ran at another current density, and drain bias moves the level by about 30 mV/V. It is now one cascoded input finger fed with exactly 1/28 of the source and of the output branch, 0.9 mV from ``in``.
- **f0 twice too high, servo idle current uncontrolled.** The NMOS drain effect above. Fixed with PMOS ratios and cascoded NMOS sinks.
- **Servo offset of 0.5 nA.** Gate tunnelling of a switch at the supply leaked into the hold node. Fixed with minimum-size switches.
- **``out`` jumped when ``settle`` fell.** The output pair was referenced to the integrator's own mirror diode, the fast mode raised one tail (3.5 mV of offset), and the open NMOS branch leaked 25 pA at zero gate voltage (7 mV). A separate reference diode, a second switched integrator input at the same current density, and a PMOS that lifts the open switch's far side to ``vdd`` fixed them.
- **Sinking side 8 mV off.** The hold node sat at 36 mV and put the integrator output in triode. The output pair's reference was raised to 0.15 V.
- **Step 6 % above Q/Cf.** Mf has -31 fF of source-drain transcapacitance, so Cf is effectively 474 fF. The charge into ``vg2`` stays at N Q. Mf's 86 fF of gate-drain capacitance kicked VGF by 4.5 mV at 13 fC, so VGF is buffered by a follower.
- **Pole-zero residual of 0.39 % at 6 us after a 13 fC peak.** It comes from the 0.155 V across each Mpz unit (drain-induced barrier lowering): 0.02 % with ``vg2`` held at 0.31 V, 0.44 % at 0.45 V. L = 120 um did not help. Narrower Mpz units would cancel it at one corner only and break the identical-unit rule, so the residual stands in the tail budget.
- **ENC of 1130 e at 5 pF in the first channel run.** The input device's 25 PMOS sources copied the noise of every mirror back to the bench reference (the core's own diode gave 460 e, the bias block 270 to 290 e each), and the input cascode's gate noise gave 200 e. The source gates now sit behind 4 MOhm and 20 pF (2 kHz) and the cascode gate behind 1 MOhm and 5 pF. ENC fell to 717 e (``signoff sim signoff/kamfe.toml noise --corner tt``).
- **Fast mode of the servo starved at slow.** Its tail switch was an NMOS in the tail of a PMOS pair, with about 0.4 V of gate drive at slow, so the input was still 47 mV short of its level when reset was released 0.5 ms after the supply ramp and the copies into ``vg2`` then moved the baseline by 30.7 mV (``signoff sim signoff/kamfe.toml startup --corner slow``). The switch is a PMOS on the inverted ``settle`` with two tail units: 3.5 mV at slow, 54 to 59 degrees of servo margin in fast mode (``bench/stability.sp``).
- **Servo still slewing at release on the drawn core.** At slow with 10 pF and 5 nA drawn, the baseline was 30.6 mV off 20 us after the release (``signoff run signoff/kamfe.toml``, extracted core). The servo's hold node started 0.12 V below its balance after the supply ramp, and the fast mode's integrator slewed it at its tail current (about 0.3 V/ms), so the input reached its level only 6 us before the release. A fifth of the hold capacitor now goes to vdd instead of an eighth, and the ramp lifts the node to within about 40 mV of its balance: 4.4 mV at slow and 10 pF either way, 0.34 ms of settling (``signoff sim signoff/kamfe.toml startup --corner slow,tt,fast``).
- **MIM device too large to draw.** The source-gate filter's two 10 pF capacitors exceeded the kit's largest MIM device (5625 um2, MIM.g); they are four of 5 pF now.
- **Servo margin lost to the drawn tracks.** In the first drawn core each of the servo's nanoampere nodes carried 250 to 500 fF of track, which took 7 to 9 degrees from its margin, and the tracks beside ``high`` and ``vg2`` coupled 90 fF into them. The servo's two rows now face one channel with those nodes at its short end, and grounded Metal3 runs between neighbouring tracks (figures from runs on drafts of the extracted core that were not kept).
- **ENC of 844 e at fast.** With the die's trim code the gain at fast falls to 4.38 mV/fC, and the ENC at 5 pF rose to 844 e on the extracted core and 865 e on the schematic (``signoff run signoff/kamfe.toml``; ``signoff sim signoff/kamfe.toml noise --corner fast --schematic``), against 744 e on the fixed code 3. The largest shares were the servo's output device into ``in`` (322 e, about 70 % of it the shot noise of the leakage current it carries), Rf2 (259 e), the shaper OTA (416 e together, 245 e of it the bias diode and the bias block's mirror, which the output sink copies) and the shaper's resistors (264 e, R2 alone 214 e). First attempt: a 1 MOhm and 5 pF filter between the OTA's bias diode and its tail and sink, 810 e (``signoff sim signoff/kamfe.toml noise --corner fast``, extracted core), and 867 e at 10 pF, so the 10 pF row was met. Second attempt: the shaper at half its impedance level, each resistor two equal halves in parallel and each capacitor two equal copies, so its resistors' noise voltage falls by the square root of 2 and the time constants, ratios and trim steps stay as they were: 782 e at 5 pF and 841 e at 10 pF (same command, extracted core), with the shaper's margin at 72.8 degrees (``signoff sim signoff/kamfe.toml stability --corner fast``). Larger servo output devices would cut their flicker but put the class-AB gate pole below the servo's fast-mode crossover.

- **Servo's nanoampere NMOS at its floor at fast (attempts 1 and 2 of findings 23 to 25).** A diode-connected sg13_lv NMOS at ff, 1.32 V and 70 C sits at 8 mV with 0.3 nA and 23 mV with 1 nA in 1/10 um, and at 39 and 84 mV in 0.15/100 um, so no NMOS that carries the class-AB idle or the integrator's mirror current keeps 4 Ut (one-off ``op`` runs). The first attempt moved every nanoampere NMOS to the kit's thick-oxide device and rebuilt the output as a floating class-AB stage: idle 0.22 to 0.48 nA, headroom 118 mV or more, 0.19 nA left in Mf, servo noise 269 e at fast (``signoff sim signoff/kamfe.toml cspa`` at the three corners). The specification asks for sg13_lv devices, so it was not taken. The second attempt kept the circuit and added a PMOS that spills the fast mode's tail into its diode while ``settle`` is low: the 267 pA leak went, but it had been holding ``servo_hold`` up, which fell to 46 mV at fast with 5 nA sourced; the servo's loop gain at 1.08 V never reached 1 and the pole-zero charge rose to 55.5 fC against 54.6. It was reverted. A tie of the output pair's reference to the replica level raised the idle to 2.8 to 7.2 nA and was reverted too. The next attempt puts the integrator's mirror and the class-AB bias on PMOS with a floating class-AB stage, or lifts the sinks' sources onto a node near 0.1 V that tracks temperature. The bench figures for these rows were first built from settled 3 ms transients in ``bench/cspa.sp``, which pushed the clean-clone CI run past its time; ``bench/servo.sp`` now starts each case from its own operating point and proves it settled in 400 us (settle low) and 200 us (settle high), with the same figures in a twentieth of the time.
- **Servo at the hot corner, attempt 3 (sg13_lv only).** A floor of 0.11 V under the nanoampere NMOS (1.25 uA through rppd, as high as the sink into ``in`` at 0.225 V allows) did not lift the mirror diode's own voltage: it kept 30 mV at fast, the integrator's mirror copied 63 % of its current and Mf kept 1.9 to 2.3 nA. Each mirror diode driven from its drain through a 0.3/10 um NMOS follower had 0.10 to 0.47 V across it and brought Mf to 0.17 nA or less, and with a floating class-AB stage driven at one gate the idle of the non-conducting side was 0.20 to 0.58 nA at the three corners (operating points of private decks, not the rows' transients). But ``sink_gate`` sits at 0.12 to 0.23 V at fast, where no nanoampere current can pull it, so only one gate could be driven; with the PMOS side carrying 5 nA the floating PMOS nearly turns off, the loop gain rose 20 to 60 times over its idle value and the normal mode's margin fell to 31.6 degrees at fast and 18.7 at slow, with the fast mode unstable and 80 fC into ``vg2`` (``signoff sim signoff/kamfe.toml cspa --corner fast --schematic``). A quarter of the integrator's current gave 63 and 52 degrees in the normal mode but left the fast mode at 19 to 27 degrees. None was kept. The servo's four rows stand in ``signoff/pending`` with the unchanged circuit's figures; a next attempt would drive both output gates alike, from an integrator with two hold nodes whose common level is the class-AB control.
- **Bench charge 6 % low.** ngspice's default largest step under-resolved the 66 fC edge; ``bench/cspa.sp`` sets a 0.1 us largest step.

Drawn core
----------

The second drawing of ``layout/kamfe_core.py`` placed the banks by hand in nine rows with named tracks between them; the notes below are its failures, each from ``signoff run signoff/kamfe_core.toml`` or the named run on the extracted core.

- **Every gate open in extraction once nofill was drawn.** LVS found 102 NMOS against 39. Magic reads Activ and GatPoly nofill (datatypes 23) as obstruction types on its active plane that replace whatever poly, diffusion or contact lies under them, so each finger's gate lost its poly outside the channel. Those two nofill layers were cut 50 nm clear of every gate, diffusion and contact.
- **Wiring capacitance lost under the nofill.** The metal nofill hid the wires from one another in the same way: ``in`` read 1 fF extracted against 43 fF with no nofill drawn, ``out`` 183 against 267 and ``vg2`` 121 against 222 (sums of the wiring capacitors of each net in the netlist of ``signoff run signoff/kamfe_core.toml --only pex``). Each layer's nofill now keeps 1 um clear of that layer's own shapes, closer than the chip's fill may come: 41, 266 and 221 fF.
- **25 fF between ``in`` and ``out`` under the Cf array.** The lines from the stack to the Cf array ran 0.32 um apart for 128 um: 24.9 fF from ``in`` to ``out`` beside the 500 fF of Cf, and 39.8 fF from ``out`` to ``vg2`` beside the 1.33 pF of the Cpz array, which would have moved the pole-zero ratio by 2 %. Two grounded lines between them took these to 3.6 and 17.0 fF.
- **Pole-zero charge 54.75 fC against 54.6 at typical.** The ``out`` and ``vg2`` tracks ran side by side for 200 um and coupled 32 fF, which adds to the 1.33 pF of the Cpz array (``signoff sim signoff/kamfe.toml cspa --corner tt``). A ``vssa`` and a ``vdda`` track now run the whole channel on either side of ``out`` and ``high``: 6.3 fF, 52.99 fC at slow.
- **Servo margins lost to the trunks at the cell's edge.** With every net that spans two channels climbing at the left edge, ``source_gate`` carried 222 fF and ``steer_source`` 199 fF, against 52 and 35 fF in the first drawing; the servo's fast-mode margin read 49.8 degrees and the leakage loop's 47.9 at typical (``... cspa --corner tt``, ``... stability --corner tt``). The five nanoampere nodes of the servo that span two channels now climb on Metal4 beside their own devices: 33 to 74 fF, 52.8 degrees in fast mode at slow (``... cspa --corner slow``).
- **Open-loop gain of 59.5 dB at slow against 66.** The follower was drawn as six 4 um fingers and the fold's PMOS cascode as two of 5 um, where the schematic has one 24 um and one 10 um finger. LVS takes parallel fingers as one device, but the kit's narrow-width shift put ``high`` 47 mV higher, and the PMOS cascode, 0.13 V from its source at slow, lost its output resistance (an ``op`` and ``ac`` of the extracted core at slow with every wiring capacitor removed read the same 60.6 dB). Each finger now has the schematic's width: 67.35 dB at slow (``... cspa --corner slow``).

- **The cascode filter moved to a PMOS gate.** The 5 pF MIM on ``cascode_n`` is now 18 PMOS fingers of 10 by 10 um with source, drain and well on ``vssa``: its gate, about 0.5 V above the well and so in depletion, gives 5.89 to 6.11 pF over the corners and leaks 305 pA at fast, 0.3 mV through the filter's 1 MOhm (one-off decks of the device alone and ``op`` of the core). The 20 pF source-gate filter stays MIM, because a PMOS gate of that size would leak about 9 nA at fast and lift ``bias_quiet`` by 31 mV. The gate takes 1800 um2 of silicon in two banks of the sixth and eighth rows, where the cell had room: 88,596 um2 in all.

Wiring capacitance of the core's ports, summed over the wiring capacitors of each net in the extracted netlist (``signoff run signoff/kamfe_core.toml --only pex``), in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - First drawing
     - Hand drawing
   * - ``in``
     - 51
     - 47
   * - ``gate``
     - 34
     - 34
   * - ``servo``
     - 7
     - 108
   * - ``out``
     - 324
     - 270
   * - ``vg2``
     - 425
     - 205
   * - ``vgf``
     - 524
     - 340

``servo`` reaches the servo's output devices, 180 to 200 um from the input pins, through a trunk at the cell's edge; the channel joins it to ``in``, so the input node carries 189 fF of wiring against 92 fF before, 4 % of the 5 pF detector.

Pole-zero amplifier and shaper
------------------------------

- **An offset loop at ``vg2`` that was not needed.** The core puts N times the detector leakage into ``vg2``, up to 20 nA, and the first brief for the amplifier took that for volts on Rf2. It is 10 mV (20 nA on 500 kOhm), as the plan says, and the restorer removes it. A gm-C loop with 5 MOhm into ``vg2`` had been built and added about 95 e of noise; it was removed and ``kamfe_pzamp`` lost its ``settle`` port.
- **Open trim plates below ground.** A floating open unit followed ``pzout`` to -0.09 V on large pulses and its switch passed charge. Open units are now tied to ``vss`` through the inverted trim bit, and the shaper's C1 switches sit on the ``middle`` side.
- **Peaking time 1.034 us at code 3 in the whole channel.** The core adds delay that the amplifiers' own bench does not see, and the corners then needed codes beyond the range at slow. Every time-constant resistor was cut by 3.4 % more, so code 3 peaks at 1.00 us at typical, and the trim search picks code 0 at slow and 7 at fast, each within 0.005 us of 1.0 us (``signoff sim signoff/kamfe.toml gain --corner slow`` and ``--corner fast``).
- **Peaking time 1.09 us at code 3.** The amplifiers added 115 ns. The Miller capacitor went from 2 to 1 pF (about 60 ns of delay) and every time-constant resistor was cut by 6 %, so codes 3 and 4 give 0.975 and 1.028 us (``bench/amplifiers_trim.sp``).
- **Noise above 10 MHz.** Integrated to 10 GHz, 21 % of the noise power at fast lay above 10 MHz, from the shaper OTA's output stage, which its loop leaves unfiltered above its bandwidth: 858.3 e at 5 pF on the schematic (``signoff sim signoff/kamfe.toml noise --corner fast --schematic``). A 15 kOhm and 2.67 pF pole (about 4 MHz) after the shaper's loop, ahead of the restorer and the discriminator, took it to 759 e and the share above 10 MHz to 0.5 %. Its delay moved typical onto code 2 (0.988 us), so the shaper's resistors and Rf2 are 4 % shorter: code 3 peaks at 1.016 us at typical (``... gain --corner tt``).
- **OTA loads' flicker.** The 8/1 um mirror loads of the OTA gave about 170 e at fast; 16/2 um loads (the output fingers' W/L at four times their area) took the ENC to about 743 e (single-case run at fast, 5 pF, leakage drawn).

Baseline restorer and bias
--------------------------

- **7 mV of baseline error after reset.** The sourcing path of the first restorer had one more mirror node than its sinking path, and that node recharged through 0.5 nA when ``settle`` fell: +20 fC on ``vhold``, +7.4 mV at ``shout``, decaying over 500 us. The fast mode now uses separate switched copies, so no mirror node changes state with ``settle`` (-1.7 fC).
- **No start from an empty hold node.** The first restorer's output cascodes were gated by ``vhold``, so at ``vhold`` = 0 both outputs were off. The output stacks no longer depend on ``vhold``.
- **Switching diode units dumped charge.** Changing the division at the last stage put 70 to 80 fC of channel charge on ``vhold`` (-25 mV at ``shout``). Fixed by the separate fast-mode copies above.
- **Restorer too fast at bcs and 0 C.** With the passives at bcs the hold capacitor is 10 % small while the OTA's weak-inversion gm is highest when cold, and the time constant fell to 395.5 us against 400 (``make crossings``, slow_passives_bcs). The hold capacitor is 5 % larger, 15.75 pF: 415 us there (``signoff sim crossings/kamfe.toml restorer --corner slow_passives_bcs``) and 494 us at typical.
- **VR2 filter capacitor too large to draw.** Its two 10 pF plates exceeded the kit's largest MIM device (5625 um2, MIM.g), as the core's did; they are four of 5 pF now.
- **Baseline moved 5.3 mV after reset at fast.** Once the amplifiers ran on 10 uA with 8/4 um loads, ``startup_baseline_error`` read 5.28 mV at fast and 4.5 mV at slow (``.ci/run`` on a clean clone of commit 664ad65). The restorer's normal mode sat at +2.8 mV at slow and -4.9 mV at fast, its fast mode within 1.3 mV of zero (``signoff sim signoff/kamfe.toml restorer --corner slow,tt,fast``): the down diode's units run at their own drain voltage of 0.11 V at fast, 70 C, below 4 Ut, against a stack whose top sits at vhold, so the NMOS division moved by -2.7 to +3.3 % over the corners while the PMOS one stayed within 1 %. Before, 19 pA of gate leakage from the shaper OTA's input into ``vhold`` at fast had offset most of it; the longer loads took that to 0.6 pA. The error cannot be nulled at every corner by a width: a fixed level shift of 0.1 to 0.4 V under the diode left a 4.5 % spread (one-off operating points of the restorer alone). First attempt: both outputs through identical NMOS stacks, the up current returned through a PMOS unit mirror; offsets -0.5 to -0.1 mV and 1.7 mV after reset, but the mirror's two nanoampere devices added their shot noise and the ENC at fast rose to 720.8 e on the schematic (``... noise --corner fast --schematic``), and 1/100 um units to cut it brought 3 % of gate leakage. It was not kept. The fix: the fast mode's down copy is a stack of four on the slow stack's gate, built from the diode's own unit, so it carries the same error: fast-mode offsets +2.9 / 0.0 / -4.4 mV against +2.8 / 0.0 / -4.9 mV, 1.78 and 2.33 mV after reset at worst, ENC 695.96 e (schematic) and 670.2 e (extracted) at fast, the fast mode's margin 64.5 degrees at fast (``... restorer``, ``... startup --corner slow,tt,fast --at cdet=5p,10p``, ``... noise --corner fast``). The normal mode's offset stays in the baseline, which the channel's threshold follows.
- **Every bias output 8 % high.** The bias block's NMOS mirror had the drain effect above. It is cascoded now, leaving +1 %.
- **VR2 gave 190 e of ENC.** Its 400 kOhm and 10 pF filter put the corner at 40 kHz, inside the reach of the pole-zero amplifier's noise gain. It is 2 MOhm and 20 pF now (4 kHz).
- **A slower VR2 filter barely helped.** Halving the filter's corner took 8 e off, because 93 % of VR2's noise was the flicker of ``xmvr2`` and of the reference pair, which passes between the restorer's corner (about 340 Hz) and the filter's. Those devices have four times their gate area now, and the filter's 2 kHz corner is bypassed while ``settle`` is high, so VR2 settles in 17.8 us at slow: 695.5 e at fast with the designed capacitors below, 726.9 e without them (``... noise --corner fast --schematic``).
- **Designed decoupling of ``f0_drain`` broke start-up (first attempt on the VGF replica).** 1 pF on ``f0_drain`` and on ``vgf`` took 30 e off at fast, but ``f0_drain`` charges only through f0 (2 nA), and at slow ``vgf`` was still 0.426 V against 0.550 V when reset was released: 13.3 and 90.4 mV of baseline error against 5 (``... startup --corner slow``). The capacitors were removed. A replica scaled K times, which charges K times faster and makes 1/K of the noise power, is the next attempt.
- **MOS gate capacitors leak too much for the filters.** At fast and 70 C the kit's thin-oxide NMOS leaks 16 pA/um2 at 0.45 V and 3.4 nA/um2 at 1.32 V, which through 2 to 4 MOhm shifts VR2 by millivolts, so the bias and VR2 filters stay MIM.
- **ENC of 725.5 e at fast on the schematic against the project's 700 e.** Outside the core, the largest shares (``bench/noise_contributions.py``) were Rf2 (259 e), about 160 e from the two amplifiers' mirror loads, about 140 e from their input pairs, and about 145 e from VR2: its filter resistor's kT/C and the bias mirrors' 1/f noise pass from the restorer's corner (about 340 Hz) up to the filter's 2 kHz at the shaper's gain of 4.6. Each lever alone, in one-case runs of the noise deck at fast, 5 pF, leakage drawn, code 7: loads of 16/4 um with a 32/2 um drive 720.4 e, 8/4 um with 32/4 um 720.0 e; the VR2 filter at 16 MOhm on 20 pF 718.1 e, on 40 pF 713.9 e; 10 uA in place of 5 uA into each amplifier from the bias block 712.4 e. All three together (8/4 um loads, 16 MOhm on 40 pF with the bypass kept, 10 uA): 695.9 e at fast and 534.6 e at slow on the schematic (``signoff sim signoff/kamfe.toml noise --corner fast --schematic`` and ``--corner slow``), 670.1 e at fast on the extracted core (``... noise --corner fast``). The pair's doubled gm takes the shaper's margin to 49.9 degrees at fast and 49.8 at slow, and the real-pole amplifier's to 64.2 and 70.0 (``... stability --corner fast`` and ``--corner slow``); the baseline error after start-up at slow is 4.5 mV at worst (``... startup --corner slow``), and typical keeps code 3 with 4.79 / 4.76 mV/fC peaking at 0.99 / 1.03 us at 5 / 10 pF (``... gain --corner tt``). 15 uA with a 2 pF Miller capacitor gave 687.8 e in the one-case run; its margins were not run.

Benches
-------

- **``.ac`` after ``.tran`` was not run.** In the signoff run only the first analysis of a plain deck ran. The gain deck runs both from a ``.control`` block.
- **``vector(2)`` is not zero.** It holds 0 and 1, and the tail deck reported 1 % as its 66 fC tail. The worst-case vectors start from ``vector(2) * 0``.
- **Wrong per-device noise totals.** ngspice reports a device total for the kit's OSDI devices that is not the sum of its sources (5.8 V2 against 8 nV2). ``bench/noise_contributions.py`` sums each device's sources instead.
- **No operating point at slow.** The whole channel failed to converge at slow in the leakage and channel benches, and in one mismatch sample of thirty at typical. ``itl1=500 itl2=500`` and ``rshunt=1e13`` (0.1 pA at 1 V from each node) in the configuration's ``[spice]`` options let every run converge.
- **Loops closed inside the cells.** The CSPA, servo, real-pole amplifier and shaper loops all closed inside one subcircuit, so no bench could open them for double injection. The input device's gate, the servo's output and the two amplifiers' outputs now have pins of their own that the channel top joins.
- **Baseline 6 to 8 mV below ``vblr`` in the channel run.** d_cosim drives its outputs only once the transient starts, so the operating point had ``settle`` low and the fast modes switched on just after it; 5 us of reset was too short for the restorer's fast mode (7 us time constant) to settle, and the slow mode then held the error. The channel bench now holds reset for 60 us with the clock stopped: 149.2 mV before the first strobe (``signoff sim signoff/kamfe.toml channel --corner tt``).
- **Tail of 1.5 % at slow that was no tail.** On the extracted core the 13 fC tail at slow read 1.51 %, worst at the end of the record, with the leakage drawn (``signoff sim signoff/kamfe.toml tail --corner tt,slow,fast --samples 0``). A run with no charge drifted as far: the operating point had left ``in`` and ``out`` 0.19 and 0.31 mV from where a 3 ms transient settled, and the restorer moved the baseline by 1 mV over the record. Which direction drifts changed from one netlist to the next; with ``abstol`` of 1e-14 or less the operating point fell into the dead state. The tail bench now reads each charge against a run of the same direction with no charge, and prints that run's drift: 0.35 % both ways at slow. Its largest step is 100 ns, because the default of the 10 ns print step made a run take 23 minutes at typical on the extracted core, against 5 with figures within 0.003 %.
- **Dead operating point.** On the extracted core the operating point fell into a state with every loop at ground in 3 of 30 baseline samples, 2 of 10 tail samples and the stability bench at slow (``signoff run signoff/kamfe.toml``). A ``.nodeset`` of the working levels of ``in``, ``out``, ``vg2``, ``pzout``, ``shout`` and ``vhold`` in ``bench/channel.inc`` and ``bench/stability.sp`` steers it away; the failed baseline sample gives 150.75 mV with it, and the stability bench meets every margin at slow (``signoff sim signoff/kamfe.toml stability --corner slow``).
- **Dead operating point again at slow, leakage sourced.** After the shaper's impedance was halved, gmin and source stepping both failed for the sourced leakage at slow, and ngspice's transient fallback landed in the dead state: the tail read 26,500 % and the ENC 1.9 million e (``.ci/run`` on a clean clone of commit 1a14f7e). Guesses for the core's own nodes (the high node, the fold, the replica, the input device's drain, the servo's hold and tail) beside those of the ports let dynamic gmin stepping converge at once: 596 e and a 0.40 % tail at slow (``signoff sim signoff/kamfe.toml noise --corner slow``, ``... tail --corner slow``).
- **Time reversal in the Icarus shim.** At slow, a timestep rejected just after the first clock edge, while the circuit left its operating point, gave "time reversal in Icarus Shim VPI" and voided the channel run although it counted correctly. The tester clock now starts 1 us into the run.
- **Trim search read a dead run as a code.** At slow with the leakage sourced, the search's first run at code 3 saw ``shout`` 2 mV above ground and read a peak at 0.08 us, so the reversed-leakage channel cases at slow ran on code 4 (1.25 us). Gmin and source stepping failed at slow for codes 2 and 3 (bit 1 set, bit 2 clear) with either state of ``settle``, and ngspice's transient fallback found the dead state; codes 0, 1 and 4 converged. Each search run now takes its operating point at code 0 with ``settle`` high, loads its code 100 ns later, releases ``settle`` at 20 us and fires 13 fC at 40 us, and a pulse under 32.5 mV or peaking outside 0.5 to 2 us stops the deck. Both directions now find code 0 at slow, 3 at typical and 7 at fast (``signoff sim build/dev/trim.toml trim --corner slow`` and the same with ``--at drawn=1e-21 --at sourced=5n``, a private configuration holding ``bench/trim.sp``).
- **Dead operating point at slow once the search had run.** On the extracted core at slow, the gain, tail, noise and model decks read a dead channel (0.11 mV/fC, a 220 % tail, 25,900 e) after their trim search had found code 0 (CI run of commit cdb5d0b). A plain ``op`` at code 0 with ``settle`` low converged through source stepping, while the transient's own operating point, with the same circuit and sources, failed gmin and source stepping and the transient fallback found the dead state. Each measured transient now follows an ``op``, which hands it its solution as the first guess: 5.39 mV/fC and a baseline of 152.6 mV at slow (``signoff sim signoff/kamfe.toml gain --corner slow,tt,fast --at cdet=5p``, extracted core).
- **Dead operating point in the leakage bench at slow.** The leakage deck had no search and so was left without the ``op`` above; at slow with 5 nA sourced its transient's operating point fell into the dead state and ``shift_pos`` read 643 mV (``.ci/run`` on a clean clone of commit 664ad65). With an ``op`` ahead of each case it reads 0.028 mV (``signoff sim signoff/kamfe.toml leakage --corner slow``).
- **Dead operating point in a mismatch sample with the PMOS filter gate.** With the cascode filter on a PMOS gate, sample 12 of the baseline bench at slow failed every stepping and its transient fallback found the dead state (978 mV, sigma 150.7 mV; ``signoff sim signoff/kamfe_schematic.toml baseline --corner slow``). A guess for ``cascode_n_raw`` beside the one for ``cascode_n`` in ``bench/channel.inc`` and ``bench/rails.sp`` let it converge at once: 1.75 mV on the schematic, 1.93 mV on the extracted core (``signoff sim signoff/kamfe.toml baseline --corner slow``).
- **Dead operating point in the noise bench with the leakage sourced.** On the hand-drawn core's schematic at slow, the noise bench's op with 5 nA sourced failed every stepping and its transient fallback found the dead state (4540.6 e; ``.ci/run`` on a clean clone of commit 58c4218). The servo's hold node sits at 0.17 V there, against the 0.22 V guess taken from the drawn direction. The guess is a parameter of ``bench/channel.inc`` now, and the noise bench moves it to 0.19 V for the sourced direction: every op of both directions converged at the three corners on both netlists (one-off op decks from the run's folders).
- **Dead operating points at slow after the restorer's change.** With the fast mode's sink built as a stack, the channel command's search with the leakage sourced and every case of the rails bench read a dead or unsettled channel at slow (``.ci/run`` on a clean clone of commit 49c2102). The search now takes an ``op`` before each run, as the measured transients do, and the stack's inner nodes carry their wire loads; the rails bench takes an ``op`` before each step and guesses for the restorer's stacks. The same guesses in ``bench/channel.inc`` sent the gain deck's slow run into the dead state, so they stay in the rails bench alone. Both directions then find code 0 at slow, every channel case counts 4 of 4 and 0 of 4, and the rails read 0.43 / 4.16 / 0.005 / 0.004 mV at slow (``signoff sim signoff/kamfe.toml channel --corner slow,tt,fast --at drawn=1e-21 --at sourced=5n``, ``... rails --corner slow``, ``... gain --corner slow,tt,fast``).
- **Trim search of five runs at fast.** The walk from code 3 ran every code to 7 at fast and to 0 at slow. The second run now jumps by the typical 45 ns a code, and the walk goes on a code at a time only until both codes beside the crossing have run: codes 3, 6, 7 at fast, 3, 0 at slow and 3, 2 at typical, with the same codes as before (same command).
- **Pole-zero charge read the servo's settling.** On the hand-drawn core the charge into ``vg2`` after 13 fC read 54.67 fC at typical against 49.4 to 54.6 (``.ci/run`` on a clean clone of commit 58c4218). The same deck with no event read 1.18 fC over the window: the servo, released from its fast mode 100 us before the event, was still settling, and its current into ``vg2`` rose by about 0.15 pA/us through the window. Each direction of ``bench/cspa.sp`` now runs once with no event and takes that run's charge and currents off the event's: 53.50 fC at typical (a copy of the deck at typical on the extracted core). The settling itself stays in the channel's figures: ``startup_baseline_error`` reads the baseline from 20 us after the release to the end of its 8 ms record.
- **The pole-zero bench ran out of time at slow.** With a run of no event beside each direction's events, ``bench/cspa.sp`` ran four transients of 560 us with steps of at most 0.1 us, and at slow signoff stopped it after 30 minutes with the sourced direction unfinished (``.ci/run`` on a clean clone of commit 69d4ad2). The run with no event only drifts, so it now takes steps of up to 1 us, and the bench may take 45 minutes: 22 minutes at slow and 9 at typical beside a running CI, with the charge into ``vg2`` at 52.77 and 53.50 fC as before (``signoff sim signoff/kamfe.toml cspa --corner slow,tt``).
- **The pole-zero and servo benches ran out of time on a busier host.** The clean-clone CI of commit b3af46f, with the circuit of 7760cfa, took 7438 s for the spec check against 4609 s, and signoff stopped ``bench/cspa.sp`` at slow after its 45 minutes and ``bench/servo.sp`` at slow after 30: the core's rows had no figure at slow, and the missing-Mpz fault, judged on ``pole_zero_charge``, could catch nothing. Beside a CI on the same host the servo's slow run took 44 minutes, with its figures as before, and the pole-zero run had not finished after 60 (``signoff sim signoff/kamfe.toml servo --corner slow`` and ``... cspa --corner slow``). The benches now get 60 and 90 minutes; no deck changed. With the host otherwise idle the pole-zero bench's two slow runs took 28 minutes, with 52.77 fC into ``vg2`` as before (``... cspa --corner slow``).
- **The vdda step read as a wrong unit.** With the redrawn core's rails the step at ``shout`` for 1 mV on ``vdda`` fell to 0.17 to 0.25 mV, and signoff, finding it far below its 13 mV limit, took it as not printed in mV (``.ci/run`` on a clean clone of commit 58c4218). The figure is in mV, and the bench lists it with the digital rails' as printed.
- **A rail's name read as a vector.** The first rails bench chose its case with ``if $rail = vdda``, which ngspice reads as a vector named ``vdda`` and stops. The bench picks its case by a counter.
- **Power lost its reference current.** With ``iref`` fed against ``vssa`` its 10 uA no longer flows through the analog supply's source, and ``i(iref_source)`` is no vector for a current source. The power bench saves ``@iref_source[current]`` and adds it and the digital supply's current.

Sequencer
---------

- **A double hit could make up for a missed pulse.** The count added one for every hit in a window. Each strobe now counts once, at its first hit, and further hits in the window go to ``extra_hits``; the directed test has a strobe with two hits and one with none (3 of 4, one extra).
- **Two drivers on the trim nodes of the d_cosim deck.** ``bench/cosim.sp`` wired the sequencer's trim outputs to the digital nodes of its trim inputs. The outputs have nodes of their own now.
- **Baseline 16 mV low through the channel run.** The sequencer set ``settle`` and loaded ``trim`` only on a clock edge, and ngspice found the operating point before the first one. The servo's fast mode then switched on 1 us into the run, kicked ``out`` 54 mV above ``in``, and the normal mode, released 4 us later, took hundreds of microseconds to bring it back, so the baseline read 134 mV before the later 19.5 fC strobes. ``settle`` and ``trim`` now follow reset without a clock edge (the held code loads on the edge on which ``settle`` falls), ``out`` stays within 3 mV of ``in`` through reset, and the directed test checks both outputs before the first clock edge.

Planted faults
--------------

- **Slips that the model follows.** The circuit fault for the model's agreement has to move a peak that the model, fitted to the slipped circuit, cannot follow. Eight slips were tried on a copy and followed by the model to within 5 % (``signoff sim signoff/kamfe.toml model --corner tt``, peak errors at 13 / 33 / 66 fC): a fifth of the shaper's bias current (66 fC at 0.24 %), a tenth (3.4 %), the OTA's output sink at a quarter (0.14 / 0.13 / 0.26 %), a Miller capacitor of 5 pF (0.56 / 0.76 / 0.53 %), the real-pole amplifier's bias mirror copied from the restorer's line (0.04 / 0.48 / 0.98 %, and 0.88 % at slow) or at a fifth of its width (0.17 / 0.18 / 0.46 %), a tenth of its width (0.65 / 1.17 / 3.29 %), and the OTA's tail 10 um long (0.008 / 0.24 / 0.12 %). The OTAs' slewing at 66 fC stays inside the model's error. The planted fault ``tests/faults/model_pzamp_bias_length.patch`` draws that bias mirror 60 um long in place of 6 um: the DC sweep then puts ``pzout``'s swing at about 0.15 V, which the model applies as a static limit, while in a pulse the shaper's middle node follows ``pzout`` and R1 draws less, so the transistors go past it. The 66 fC error is 8.05 % at fast (row model_66fc missed) and 4.44 % at typical, where it would not be caught.
- **The model's fault crashed at fast.** With the shaper's output pole, the slip of ``tests/faults/pzamp_bias_length.patch`` (the real-pole amplifier's bias mirror 60 um long) made ``pzout``'s DC sweep turn back at fast, so the model bench refused the swing fit ("the sweep never passes 0.9") and row model_66fc had no figure there, which is no catch; at typical it missed by 9.61 % and at slow it read 2.09 % (``signoff sim signoff/kamfe.toml model --corner slow,tt,fast`` on a patched copy). The same slip takes the channel's gain to 6.58 / 6.53 mV/fC at typical and 6.78 / 6.70 at fast (5 / 10 pF), and at slow the peaking time to 1.31 us on code 0 (``... gain --corner slow,tt,fast`` on the patched copy, a figure at every point), so the fault is judged on row gain, a short bench. The model's rows keep no fault of their own: the eight other slips above are followed within 5 %.
- **The missing-unit patch stopped applying.** ``tests/faults/core_missing_mpz.patch`` still edited the first drawing's array, so on the hand-drawn core the faults check ended in an error (``.ci/run`` on a clean clone of commit 58c4218). It is remade for the same slip on the new stack: the fourth Mpz unit left out of the schematic, the drawn stack and the list of centroid labels.
- **The fault's patch stopped applying.** Once each amplifier took 10 uA from the bias block, ``tests/faults/pzamp_bias_length.patch`` no longer matched the bias mirror's line and the faults check ended in an error (``.ci/run`` on a clean clone of commit 664ad65). The patch is remade for the same slip on the new line; with the amplifier on about 1 uA the gain reads 6.68 / 6.61 mV/fC at typical (5 / 10 pF) and 5.59 / 5.53 at fast, so the slip is now caught at typical alone (``signoff sim signoff/kamfe.toml gain --corner slow,tt,fast`` on the patched copy).
