# kamfe

kamfe is a one-channel charge readout IP for a pixelated neutron imaging chip in IHP SG13G2. A folded-cascode charge-sensitive preamplifier with MOSFET feedback and a matched-MOSFET pole-zero pair feeds a real-pole amplifier, a CR-(RC)^2 shaper with a baseline restorer, and a ground-sensing discriminator. A test injector and a SystemVerilog sequencer let a tester fire known charges and count the hits.

```
 detector      kamfe_core          kamfe_pzamp       kamfe_shaper          kamfe_disc
 Cdet, diode -> CSPA, Cf || Mf  ->  Cpz || Mpz  ->    MFB (RC)^2, RC pole -> PMOS SF, pair  -> hit -> kamfe_sequencer
     in          leakage servo      Rf2 || Cf2          |  vhold               | vth
                 ^                                   kamfe_blr <- vblr
 vinj -> kamfe_inject (Cinj) <- strobe (sequencer)   settle (sequencer) -> kamfe_blr, servo
                  kamfe_bias <- iref: every bias current and VR2
```

The channel has three grounds and two supplies: `vssi` is the input ground and the substrate (M1's source, the replica's input finger, the injector's ground switch and every substrate tap, joined to the detector's return at one point), `vdda`/`vssa` feed every other analog stage and are the references' ground, and `vddd`/`vssd` feed the stages that switch full swing. Every NMOS body is `vssi`.

The feedback transistor Mf (2/60 um, f0 about 1.7 nA) and its four identical copies Mpz carry the same gate voltage, so the current that Mpz takes from `out` into the real-pole amplifier's virtual ground tracks Mf's recovery at every signal size. The leakage servo's output devices have four copies into the same node, so the servo's own current leaves no tail. Every block is a hand-written subcircuit in `spice/` with the reasons for its sizes beside the devices; `spice/kamfe_channel.spice` is the top.

## Status

The whole channel is built on transistors, the CSPA core is drawn, and every bench of `signoff/kamfe.toml` simulates the core's extracted netlist. The channel has split rails (`bench/rails.sp` holds each rail's step at `shout` to 13 mV), its noise is integrated from 1 Hz to 10 GHz and judged on both netlists (`signoff/kamfe_schematic.toml` holds the ENC and the offset sigma on the schematic), the ENC at 5 pF keeps the project's 700 e at every corner on both, the threshold is set 13 fC above the baseline at each corner's own gain, and the trim search refuses a dead or unsettled pulse. Still open in `signoff/pending`: the leakage servo's idle, headroom and Mf-current rows, missed after three attempts (`doc/design_notes.rst`: no sg13_lv NMOS that carries the idle keeps 4 Ut at fast), and VR2 at two crossings run outside CI (`doc/crossings.rst`). The core is drawn by hand in `layout/kamfe_core.py`: the input device and its cascode in one ringed array with the replica as its end finger, `in`, `gate` and `servo` side by side at one edge, the matched stacks common-centroid under nofill, the capacitors over the rows and the cascode filter on a PMOS gate, in 46 % of the first drawing's bounding box. The other blocks are not drawn yet.

## Results

Figures from `.ci/run` on a clean clone of commit 7760cfa (`signoff run` on each configuration, not a release run), at typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). Every bench simulates the core extracted with its wiring capacitance, and the other blocks as schematics with estimated wire loads; rows marked schematic come from `signoff/kamfe_schematic.toml`, where the core is a schematic too. Each deck that depends on the pulse shape finds the die's trim code first: 0 at slow, 3 at typical, 7 at fast.

The core first, because the matched MOSFET pair is what sets this design apart (`bench/cspa.sp`):

| Figure | Slow | Typical | Fast | Limit |
|---|---|---|---|---|
| CSPA open-loop gain at 1 kHz (dB) | 67.4 | 74.6 | 75.4 | 66 |
| f0 of Mf (nA) | 1.45 | 1.76 | 1.35 | |
| N, units of Mpz and Cpz | 4 | 4 | 4 | |
| Charge into `vg2` after 13 fC, against a run with no event (fC) | 52.77 | 53.50 | 54.05 | 49.4 to 54.6 |
| Pole-zero residual into `vg2` 6 us after 13 fC, worse direction (% of the peak) | 0.45 | 0.67 | 0.96 | |
| The same after 66 fC (%) | 0.37 | 0.21 | 0.57 | |
| Phase margin of the core alone with its detector and the real-pole amplifier, 5 / 10 pF (deg, `bench/core.sp`, `signoff/kamfe_core.toml`) | 76.5 / 81.2 | 75.6 / 80.6 | 75.2 / 80.7 | 45 |
| Servo's phase margin, fast mode / normal mode (deg) | 52.8 / 79.8 | 58.4 / 81.3 | 58.4 / 90.9 | 45 |
| Servo's idle on the side that does not conduct, lowest / highest of no leakage and 5 nA each way (nA, `bench/servo.sp`) | **0.024** / **1.39** | 0.33 / **1.82** | 3.08 / **4.72** | 0.1 to 1, missed |
| Lowest headroom of the servo's nanoampere nodes (mV) | **32.1** | **36.5** | **17.4** | 100, missed |
| DC current left in Mf, worse of 5 nA each way (nA) | 0.11 | 0.15 | **2.05** | 0.5, missed |

The channel:

| Figure | Slow | Typical | Fast | Limit |
|---|---|---|---|---|
| Charge gain, 13 fC, 5 / 10 pF (mV/fC) | 5.26 / 5.21 | 4.77 / 4.75 | 4.25 / 4.23 | 4 to 6 |
| Peaking time, 5 / 10 pF (us) | 1.00 / 1.03 | 1.00 / 1.03 | 1.01 / 1.05 | 0.8 to 1.2 |
| Tail from 6 us after the peak, 13 fC, worse of 5 / 10 pF and of the two leakage directions (%) | 0.41 | 0.44 | 0.66 | 2 |
| Tail, 66 fC, the same (%) | 0.46 | 0.27 | 0.48 | 2 |
| Tail, 13 fC, 10 mismatch samples at typical, mean plus 3 sigma (%) | | 0.78 | | 2 |
| Drift of the tail's no-charge reference (mV) | 0.0009 | 0.0005 | 0.0002 | 0.13 |
| ENC at 5 pF, 1 Hz to 10 GHz, worse direction, extracted core / schematic (e) | 531.1 / 534.4 | 572.3 / 580.1 | 680.6 / 695.2 | 800, own 700 |
| ENC at 10 pF, the same (e, stretch row) | 595.9 / 597.1 | 637.6 / 642.9 | 747.8 / 759.9 | 900 |
| Share of the noise power below 1 kHz / above 10 MHz, 5 pF, extracted (%) | 5.1 / 0.37 | 5.4 / 0.60 | 5.3 / 0.85 | |
| Baseline shift, 5 nA into / out of the input (mV) | 0.03 / 0.03 | 0.03 / 0.03 | 0.09 / 0.09 | 10 |
| Baseline offset sigma, 30 mismatch samples, extracted / schematic (mV) | | 1.80 / 1.63 | | 5 |
| Threshold set by the channel command (mV, and fC at the typical 4.79 mV/fC) | 220.3 (14.02 fC) | 212.7 (12.99 fC) | 202.5 (11.66 fC) | |
| Trim code found with the leakage drawn / sourced | 0 / 0 | 3 / 3 | 7 / 7 | equal |
| Hits of 4 at 19.5 fC / 6.5 fC, either leakage direction | 4 / 0 | 4 / 0 | 4 / 0 | 4 / 0 |
| Latency from the injection edge, 19.5 fC (us) | 0.56 | 0.61 | 0.66 | 10 |
| Step at `shout` for 1 mV on `vdda` / 1 mV on `vssa` / 10 mV on `vddd` / 10 mV on `vssd` (mV) | 0.17 / 4.07 / 0.0045 / 0.0042 | 0.19 / 4.19 / 0.0051 / 0.066 | 0.25 / 4.25 / 0.0059 / 1.85 | 13 |
| Input ground's own step, 1 mV on `vssi` against the detector's return (mV) | 26.6 | 28.9 | 31.2 | |
| Power (mW) | | 0.47 | | 0.8 |
| Phase margins, CSPA / real-pole amplifier / shaper / restorer / servo (deg, `bench/stability.sp`) | 75.1 / 70.3 / 49.8 / 71.8 / 49.2 | 74.6 / 67.4 / 48.2 / 68.4 / 54.5 | 74.7 / 64.3 / 49.9 / 64.6 / 55.2 | 45 |
| Start-up settling with reset held 0.5 ms after the supply ramp, the last moment `shout` or VR2 is more than 5 mV from its final value (ms) | 0.28 | 0.50 | 0.50 | 5 |
| Baseline error 20 us after the release, worst of 5 / 10 pF and both directions (mV) | 2.21 | 1.23 | 1.32 | 5 |
| Model against transistors, peak at 13 / 33 / 66 fC (%) | 0.74 / 0.78 / 0.02 | 0.55 / 0.17 / 0.09 | 1.75 / 0.96 / 0.41 | 5 |
| S-curve width, 10 to 90 %, model, stretch row (fC) | 0.208 | 0.229 | 0.279 | 0.3 |

The published 782 e of the last release was integrated from 100 Hz to 100 MHz on the extracted core; over 1 Hz to 10 GHz the same circuit read 858.3 e on the schematic at fast. The ENC margin came from 10 uA into each amplifier, longer mirror loads in their OTA and VR2's filter at 250 Hz (`doc/design_notes.rst`); the price is the shaper's margin, 48 to 50 degrees against 45.

The sequencer's logic bench around the model makes 43 checks with no failure, the reset test leaves no output bit unknown, and the routed sequencer has no violation, 8.83 and 9.53 ns of setup slack and 0.245 and 0.086 ns of hold slack at the slow and fast Liberty corners. The core is drawn by hand in 345.8 by 256.2 um (88,596 um2 in its bounding box, 46 % of the first drawing's 192,278 um2), with zero DRC errors and an LVS match; its ports' wiring capacitance against the first drawing is in `doc/design_notes.rst`. The channel holds 81,387 um2 of MIM, the core's 23,058 um2 drawn and the other blocks' from their schematics (`make mim-area`), so the kit's recommended 174,800 um2 a chip (MIM.gR) allows two channels. Since the redrawing, releasing `settle` at 0.5 ms moves `shout` by more than 5 mV for a moment at typical and fast (5.6 mV below its final value for about 2 us at typical, from a copy of the start-up deck with its waveform written out), so the start-up settling reads the release itself there; 20 us later the baseline is within 1.4 mV of its final value at both. Reset, and so `settle`, must be held high for at least 0.5 ms after the supplies are up, because the restorer's hold node starts at ground; a shorter reset leaves the channel with no output for milliseconds. `shout` is unbuffered (the datasheet's pin table): a pad or probe on it needs a buffer. `.ci/run` on a clean clone of commit 7760cfa took 6440 s (107 minutes) on 8 cores, above the aim of about 45 minutes: the spec check of `signoff/kamfe.toml` took 77 minutes of it and its faults check 24.

Planted faults, each a patch in `tests/faults/` that the `faults` check of signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| `core_missing_mpz.patch` | one Mpz unit left out, in the schematic and the drawn array | row pole_zero_charge |
| `pzamp_bias_length.patch` | the real-pole amplifier's bias mirror drawn 60 um long in place of 6 um | row gain, at typical |
| `logic_window_close.patch` | the upper compare of the sequencer's window reading <= in place of <, so a hit one cycle late counts | row logic_failures |
| `layout_mpz_source.patch` | two Mpz units of the drawn core sourced from `in` in place of `out` | LVS of `signoff/kamfe_core.toml` |

## Use

`make` runs the channel at typical and prints its hits. `make test` runs what CI runs: the sequencer's directed test in Icarus, the tests of our own measurement scripts (benches, layout, model and datasheet tables), the drawn core's build with its centroid and pin checks, and then `signoff run` on each configuration in `signoff/`. `make crossings` runs the crossings outside CI, `make datasheet` remakes the datasheet's plots and tables, and `make model-params` rewrites the model's typical parameters, and `make mim-area` prints the MIM area of the drawn core, the channel and a 64-channel chip.

`signoff` is a required tool, together with ngspice (with d_cosim and its Icarus shim), Icarus Verilog, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, Yosys, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. Only its last line SIGNOFF PASS is signed off. While rows stand in `signoff/pending` a run ends SIGNOFF OPEN, and a missed row that is not listed ends it SIGNOFF FAIL.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the channel top |
| `bench/` | ngspice decks, one a bench, with the shared detector, reference, charge, trim-search and idle-input fragments (`*.inc`), the command benches (channel, model, logic, reset) and the noise-contribution script |
| `layout/` | the drawn core's klayout.db script, its centroid and pin checks, its MIM area and its plot |
| `model/` | the real-number model of the channel, its bench module and its typical parameters |
| `rtl/` | the test sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `crossings/` | the crossings' configuration, their swing bench and make target |
| `tests/` | own tests with their cases, and the planted faults (`tests/faults/`) |
| `signoff/` | the locked limits, the configurations and the pending list |
| `doc/` | the datasheet, the model, the design review, the design notes, the crossings and the plots with their scripts |
