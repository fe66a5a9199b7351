kamfe datasheet
===============

kamfe is one charge readout channel for a pixelated neutron imaging chip in IHP SG13G2. It turns the charge of a 5 to 10 pF silicon diode into a discriminator hit within a microsecond: a folded-cascode charge-sensitive preamplifier with a single MOSFET in its feedback, a matched MOSFET pole-zero pair, a real-pole amplifier, a CR-(RC)^2 shaper with a 1 us peaking time, a baseline restorer near 150 mV and a ground-sensing discriminator. The feedback transistor Mf and its four copies in the pole-zero pair carry the same gate voltage, so the pole-zero cancellation follows Mf's recovery at every signal size and temperature. A test injector and a SystemVerilog sequencer let a tester fire known charges and count the hits. The channel has an input ground that is also its substrate, an analog supply pair and a supply pair for the stages that switch, and every bias comes from one reference current.

The figures below come from ``.ci/run`` on a clean clone of commit 7760cfa, which runs ``signoff run`` on ``signoff/kamfe.toml``, ``signoff/kamfe_core.toml`` and ``signoff/kamfe_schematic.toml`` (not a release run); the tables are written from that run's ``spec/values.csv`` by ``doc/plots/tables.py``. The CSPA core is drawn and every bench of ``signoff/kamfe.toml`` simulates its extracted netlist with its wiring capacitance; the other blocks are simulated from their schematics with estimated wire loads. The ENC and the offset sigma are also judged on the schematic alone in ``signoff/kamfe_schematic.toml``. Noise is an estimate from ``.noise`` integrated from 1 Hz to 10 GHz, since ngspice's devices are silent in transient.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - ``in``
     - analog input
     - about 0.3 V
     - detector, 5 to 10 pF, 5 nA of leakage either way
   * - ``iref``
     - current input
     - 10 uA into the pin
     - reference of every bias and of VR2
   * - ``vblr``
     - analog input
     - 150 mV through 10 kOhm or less
     - baseline of ``shout``
   * - ``vth``
     - analog input
     - the baseline plus 13 fC at the die's gain (212.0 mV at typical)
     - discriminator threshold
   * - ``vinj``
     - analog input
     - 0 to 0.4 V (195 mV gives 19.5 fC)
     - injector level, switched onto the 100 fF injector by ``strobe``
   * - ``strobe``
     - digital input
     - 0 / vdd
     - injects on the rising edge, the opposite charge on the falling edge
   * - ``settle``
     - digital input
     - 0 / vdd
     - fast modes of the restorer and the leakage servo, high during the sequencer's reset; hold reset, and so ``settle``, high for at least 0.5 ms after the supplies are up, because the restorer's hold node starts at ground: a shorter reset leaves the channel with no output for milliseconds after power-up
   * - ``trim[2:0]``
     - digital input
     - 0 / vdd
     - peaking-time code, one per die, the code whose 13 fC peak at 5 pF comes nearest 1.0 us
   * - ``hit``
     - digital output
     - 0 / vdd, 20 fF load
     - discriminator output
   * - ``shout``
     - analog output
     - 150 mV baseline, up to about 0.5 V
     - shaper monitor, unbuffered: the node after the shaper's output pole (15 kOhm on 2.67 pF), which the restorer and the discriminator read; every figure holds with nothing on it beyond the channel's own wire, so a pad or probe needs a buffer
   * - ``vdda``, ``vssa``
     - supply
     - 1.08 to 1.32 V
     - every bias, amplifier and filter; ``vinj``, ``vblr``, ``vth`` and ``iref`` are referred to ``vssa``
   * - ``vddd``, ``vssd``
     - supply
     - 1.08 to 1.32 V
     - sources of the stages that switch full swing: the discriminator's output stages, the injector's drivers, the trim and ``settle`` inverters
   * - ``vssi``
     - ground and substrate
     - 0 V
     - input ground: M1's source, the replica's input finger, the injector's ground switch and every substrate tap; joined to the detector's return at one point on the chip

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - rppd, MIM, HBT
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 70 C
     - bcs

The crossings of these (slow transistors at 1.2 V, fast transistors at 1.08 V, and each transistor corner with the passives at the other end) ran once outside CI; they are recorded in ``doc/crossings.rst``.

Results
-------

.. include:: datasheet_tables.rst

The start-up rows hold the sequencer's reset, and so ``settle``, high until 0.5 ms after the supply ramp, as the ``settle`` row above asks. The netlist column is signoff's own: it reads "schematic" for every bench that holds a schematic block beside the extracted core, "configured" for the core's own benches and "extracted" for the core alone.

The core alone (``signoff/kamfe_core.toml`` in the same run) is drawn by hand in 345.8 by 256.2 um (88,596 um2 in its bounding box, 46 % of the first drawing's 192,278 um2), with its capacitors over the rows and its cascode filter on a PMOS gate; it passes DRC and LVS and keeps 75.6 and 80.6 degrees of phase margin at 5 and 10 pF at typical with its extracted wiring (76.5 and 81.2 at slow, 75.2 and 80.7 at fast) in ``bench/core.sp`` with its detector and the real-pole amplifier.

The channel holds 81,387 um2 of MIM (``make mim-area``: the core's 23,058 um2 drawn, the other blocks' from their schematics: bias 26,667, shaper 12,330, restorer 10,481, the two OTAs 7,990, real-pole amplifier 795, injector 67). The kit recommends at most 174,800 um2 a chip (rule MIM.gR), so it allows two channels: a 64-channel chip would hold 5.21 mm2, 29.8 times the recommendation, and the drawn cores alone 1.48 mm2, 8.4 times. The bias and VR2 filters (20 pF each) are the next to move to MOS gates, where their leakage at fast allows.

Power is 0.47 mW at typical. The ENC at 5 pF is 680.6 e at fast on the extracted core and 695.2 e on the schematic, within the project's own 700 e; the published 782 e of the last release was integrated from 100 Hz to 100 MHz on the extracted core, and the same circuit read 858.3 e on the schematic over 1 Hz to 10 GHz. The model's S-curve at 5 pF, 1000 events against the 215 mV threshold, is 0.229 fC wide (10 to 90 %) with its 50 % point at 13.62 fC at typical, 0.208 fC and 11.94 fC at slow, and 0.279 fC and 16.19 fC at fast, where the gain is lowest. The noise behind it is an estimate from ``.noise``. Every locked row is met at the three corners. What is not met: the leakage servo's idle (0.024 to 4.72 nA against 0.1 to 1), the headroom of its nanoampere nodes (17.4 mV at fast against 100) and the current left in Mf (2.05 nA at fast against 0.5), rows of the project's own that stand in ``signoff/pending`` after three attempts (``doc/design_notes.rst``), and VR2 at two crossings run outside CI (``doc/crossings.rst``). The restorer's normal mode holds the baseline 2.8 mV above ``vblr`` at slow and 4.9 mV below it at fast (``bench/restorer.sp``); the threshold follows the baseline, since the channel command sets it from each corner's own pulse.

Plots
-----

Each plot is made by a script in ``doc/plots/`` from a named run; ``make datasheet`` remakes them all.

.. figure:: kamfe_shaper_output.png

   Shaper output at 13, 33 and 66 fC at the three corners, 5 pF and 5 nA drawn, each corner on its own trim code (``bench/waves.sp``, extracted core).

.. figure:: kamfe_tail_66fc.png

   Tail after 66 fC on a 2 % scale, read against a run with no charge (``bench/waves.sp``, extracted core).

.. figure:: kamfe_noise_spectrum.png

   Output noise at typical with its largest contributions (``bench/waves_noise.sp``, ``.noise`` on the schematic).

.. figure:: kamfe_scurve.png

   Threshold S-curve from the model, 1000 events with noise of the ``.noise`` sigma at typical, 1 Hz to 10 GHz (``bench/model.py``). The noise is an estimate from ``.noise``.

.. figure:: kamfe_core_layout.png

   The drawn CSPA core (``layout/kamfe_core.py``, plotted by ``layout/plot.py``).
