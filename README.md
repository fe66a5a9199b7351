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

The whole channel is built on transistors, the CSPA core is drawn, and every bench of `signoff/kamfe.toml` simulates the core's extracted netlist. The channel now has split rails (`bench/rails.sp` holds each rail's step at `shout` to 13 mV), its noise is integrated from 1 Hz to 10 GHz on both netlists (`signoff/kamfe_schematic.toml` judges the ENC and the offset sigma on the schematic), the threshold is set 13 fC above the baseline at each corner's own gain, and the trim search refuses a dead or unsettled pulse. Still open in `signoff/pending`: the leakage servo's idle, headroom and Mf-current rows (no sg13_lv NMOS carrying the idle keeps 4 Ut at fast; two attempts are recorded in `doc/design_notes.rst`), the project's 700 e margin on the ENC at fast (701.0 e extracted, 726.9 e schematic), and VR2 at two crossings (`doc/crossings.rst`).

The figures in the tables below come from the release run on commit 78df030, before this round's changes, and are kept until the next full release run. This round's own figures, each from a named run:

| Figure | Slow | Typical | Fast | Limit | Run |
|---|---|---|---|---|---|
| ENC at 5 / 10 pF, 1 Hz to 10 GHz, extracted core (e) | | 589.2 / 652.1 | 701.0 / 766.5 | 800 / 900, own 700 | `.ci/run` on a clean clone of 5689aa8 |
| ENC at 5 / 10 pF, 1 Hz to 10 GHz, schematic (e) | 556.4 / 616.9 | 605.3 / 666.2 | 726.9 / 790.7 | 800 / 900, own 700 | `signoff sim signoff/kamfe.toml noise --corner C --schematic` before the rails were merged |
| Share of noise power below 1 kHz / above 10 MHz at 5 pF, extracted (%) | | 6.3 / 0.39 | 5.7 / 0.56 | | `.ci/run` on 5689aa8 |
| Step at `shout` for 1 mV on `vdda` / 1 mV on `vssa` / 10 mV on `vddd` / 10 mV on `vssd` (mV, extracted) | 0.53 / 4.43 / 0.007 / 0.004 | 0.53 / 4.60 / 0.008 / 0.071 | 0.60 / 4.75 / 0.009 / 2.01 | 13 | `signoff sim signoff/kamfe.toml rails --corner C` on the split rails before the noise merge |
| Input ground's own step, 1 mV on `vssi` against the detector's return (mV, extracted) | 27.2 | 29.6 | 32.1 | | the same |
| Threshold set by the channel command (mV, and fC at the typical 4.90 mV/fC) | 219.6 (14.3 fC) | 212.9 (12.96 fC) | | | `signoff sim signoff/kamfe.toml channel --corner slow` and `.ci/run` on 5689aa8 |
| Trim code with the leakage drawn / sourced | 0 / 0 | 3 / 3 | 7 / 7 | equal | the channel command |
| S-curve width, model (fC, stretch) | | 0.265 (before the noise merge) | 0.265 | 0.3 | `signoff sim signoff/kamfe.toml model --corner tt` and `--corner fast` |

The published 782 e of the last release was integrated from 100 Hz to 100 MHz on the extracted core; over 1 Hz to 10 GHz the same circuit read 858.3 e on the schematic at fast.

## Results

Figures from `signoff run signoff/kamfe.toml --release` and `signoff run signoff/kamfe_core.toml --release` on commit 78df030, both SIGNOFF PASS, at typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). The core is extracted with its wiring capacitance (the netlist column of `spec/values.csv` reads "schematic" for rows whose benches also hold schematic blocks); the other blocks are schematics with estimated wire loads. Each deck that depends on the pulse shape finds the die's trim code first: 0 at slow, 3 at typical, 7 at fast.

The core first, because the matched MOSFET pair is what sets this design apart (`bench/cspa.sp`, extracted core):

| Figure | Slow | Typical | Fast | Limit |
|---|---|---|---|---|
| CSPA open-loop gain at 1 kHz (dB) | 67.7 | 75.7 | 76.9 | 66 |
| f0 of Mf (nA) | 1.45 | 1.76 | 1.35 | |
| N, units of Mpz and Cpz | 4 | 4 | 4 | |
| Charge into `vg2` after 13 fC (fC) | 52.6 | 53.2 | 50.2 | 49.4 to 54.6 |
| Pole-zero residual into `vg2` 6 us after 13 fC, worse direction (% of the peak) | 0.36 | 0.51 | 0.97 | |
| The same after 66 fC (%) | 0.30 | 0.10 | 0.44 | |
| Phase margin of the core alone with its detector and the real-pole amplifier, 5 / 10 pF (deg, `bench/core.sp`) | 74.6 / 80.7 | 73.9 / 80.2 | 74.0 / 80.4 | 45 |

The channel:

| Figure | Slow | Typical | Fast | Limit |
|---|---|---|---|---|
| Charge gain, 13 fC, 5 / 10 pF (mV/fC) | 5.40 / 5.36 | 4.90 / 4.87 | 4.36 / 4.34 | 4 to 6 |
| Peaking time, 5 / 10 pF (us) | 1.00 / 1.04 | 1.00 / 1.03 | 1.01 / 1.06 | 0.8 to 1.2 |
| Tail from 6 us after the peak, 13 fC, worse of 5 / 10 pF and of the two leakage directions (%) | 0.40 | 0.44 | 0.75 | 2 |
| Tail, 66 fC, the same (%) | 0.47 | 0.28 | 0.47 | 2 |
| Tail, 13 fC, 10 mismatch samples at typical, mean plus 3 sigma (%) | | 0.61 | | 2 |
| ENC at 5 pF, 5 nA, worse direction (e, .noise) | 596 | 649 | 782 | 800 |
| ENC at 10 pF (e, .noise, stretch row) | 653 | 706 | 841 | 900 |
| Baseline shift, 5 nA into / out of the input (mV) | 0.03 / 0.03 | 0.04 / 0.04 | 0.16 / 0.16 | 10 |
| Baseline offset sigma, 30 mismatch samples (mV) | | 1.85 | | 5 |
| Hits of 4 at 19.5 fC / 6.5 fC, either leakage direction | 4 / 0 | 4 / 0 | 4 / 0 | 4 / 0 |
| Latency from the injection edge, 19.5 fC (us) | 0.52 | 0.60 | 0.73 | 10 |
| Power (mW) | | 0.40 | | 0.8 |
| Phase margins, CSPA / real-pole amplifier / shaper / restorer / servo (deg, `bench/stability.sp`) | 74.9 / 87.0 / 78.5 / 77.8 / 50.7 | 74.3 / 85.8 / 75.2 / 75.7 / 55.8 | 74.3 / 84.2 / 72.8 / 73.3 / 56.7 | 45 |
| Start-up settling (ms) | 0.34 | 0.20 | 0.15 | 5 |
| Baseline error 20 us after the release, worst of 5 / 10 pF and both directions (mV) | 4.41 | 1.19 | 2.45 | 5 |
| Model against transistors, peak at 13 / 33 / 66 fC (%) | 0.22 / 0.29 / 1.22 | 0.06 / 0.28 / 0.45 | 0.34 / 0.76 / 1.10 | 5 |
| S-curve width, 10 to 90 %, model, stretch row (fC) | 0.229 | 0.250 | **0.312** | 0.3 |

The sequencer's logic bench around the model makes 43 checks with no failure, the reset test leaves no output bit unknown, and the routed sequencer has no violation, 8.83 and 9.53 ns of setup slack and 0.245 and 0.086 ns of hold slack at the slow and fast Liberty corners. The drawn core is 786.5 by 237.3 um (186,630 um2), with zero DRC errors and an LVS match. `.ci/run` on a clean clone of commit 1a14f7e took 2349 s (39 minutes) on 8 cores.

Planted faults, each a patch in `tests/faults/` that the `faults` check of signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| `core_missing_mpz.patch` | one Mpz unit left out, in the schematic and the drawn array | row pole_zero_charge |
| `pzamp_bias_length.patch` | the real-pole amplifier's bias mirror drawn 60 um long in place of 6 um | row gain, at typical |
| `logic_window_close.patch` | the upper compare of the sequencer's window reading <= in place of <, so a hit one cycle late counts | row logic_failures |
| `layout_mpz_source.patch` | two Mpz units of the drawn core sourced from `in` in place of `out` | LVS of `signoff/kamfe_core.toml` |

## Use

`make` runs the channel at typical and prints its hits. `make test` runs what CI runs: the sequencer's directed test in Icarus, the tests of our own measurement scripts (benches, layout, model and datasheet tables), the drawn core's build and centroid check, and then `signoff run` on each configuration in `signoff/`. `make crossings` runs the crossings outside CI, `make datasheet` remakes the datasheet's plots and tables, and `make model-params` rewrites the model's typical parameters.

`signoff` is a required tool, together with ngspice (with d_cosim and its Icarus shim), Icarus Verilog, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, Yosys, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. Only its last line SIGNOFF PASS is signed off. While rows stand in `signoff/pending` a run ends SIGNOFF OPEN, and a missed row that is not listed ends it SIGNOFF FAIL.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the channel top |
| `bench/` | ngspice decks, one a bench, with the shared detector, reference, charge, trim-search and idle-input fragments (`*.inc`), the command benches (channel, model, logic, reset) and the noise-contribution script |
| `layout/` | the drawn core's klayout.db script, its centroid check and its plot |
| `model/` | the real-number model of the channel, its bench module and its typical parameters |
| `rtl/` | the test sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `crossings/` | the crossings' configuration, their swing bench and make target |
| `tests/` | own tests with their cases, and the planted faults (`tests/faults/`) |
| `signoff/` | the locked limits, the configurations and the pending list |
| `doc/` | the datasheet, the model, the design review, the design notes, the crossings and the plots with their scripts |
