# kamfe

kamfe is a one-channel charge readout IP for a pixelated neutron imaging chip in IHP SG13G2. A folded-cascode charge-sensitive preamplifier with MOSFET feedback and a matched-MOSFET pole-zero pair feeds a real-pole amplifier, a CR-(RC)^2 shaper with a baseline restorer, and a ground-sensing discriminator. A test injector and a SystemVerilog sequencer let a tester fire known charges and count the hits.

```
 detector      kamfe_core          kamfe_pzamp       kamfe_shaper      kamfe_disc
 Cdet, diode -> CSPA, Cf || Mf  ->  Cpz || Mpz  ->    MFB (RC)^2    ->  PMOS SF, pair  -> hit -> kamfe_sequencer
     in          leakage servo      Rf2 || Cf2          |  vhold           | vth
                 ^                                   kamfe_blr <- vblr
 vinj -> kamfe_inject (Cinj) <- strobe (sequencer)   settle (sequencer) -> kamfe_blr, servo
                  kamfe_bias <- iref: every bias current and VR2
```

The feedback transistor Mf (2/60 um, f0 about 1.7 nA) and its four identical copies Mpz carry the same gate voltage, so the current that Mpz takes from `out` into the real-pole amplifier's virtual ground tracks Mf's recovery at every signal size. The leakage servo's output devices have four copies into the same node, so the servo's own current leaves no tail. Every block is a hand-written subcircuit in `spice/` with the reasons for its sizes beside the devices; `spice/kamfe_channel.spice` is the top.

## Status

The whole channel is built on transistors and detects at all three corners of the signed run, with the leakage either way. The core is not drawn yet, the stability and start-up benches, the per-die trim search, the model and the sequencer's logic benches and flow are not built yet, and each of those rows stands in `signoff/pending` with its reason.

## Results

Figures from the schematic (no layout is extracted yet) in `signoff run signoff/kamfe.toml`, at typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). The trim code is fixed at 3 in every bench.

| Figure | Slow | Typical | Fast | Limit |
|---|---|---|---|---|
| Charge gain, 13 fC, 5 / 10 pF (mV/fC) | 4.47 / 4.44 | 4.92 / 4.90 | 5.44 / 5.39 | 4 to 6 |
| Peaking time, 5 / 10 pF (us) | 1.22 / 1.26 | 1.03 / 1.07 | 0.86 / 0.90 | 0.8 to 1.2 |
| Tail from 6 us after the peak, 13 fC, worse of 5 / 10 pF and of the two leakage directions (%) | 0.49 | 0.37 | 0.45 | 2 |
| Tail, 66 fC, the same (%) | 0.64 | 0.30 | 0.28 | 2 |
| ENC at 5 pF, 5 nA, worse direction (e, from .noise) | 734 | 717 | 744 | 800 |
| ENC at 10 pF (e, from .noise, stretch row) | 778 | 769 | 810 | 900 |
| Power (mW) | | 0.40 | | 0.8 |

The channel bench (`signoff sim signoff/kamfe.toml channel --corner tt`, schematic) fires four strobes at 19.5 fC and four at 6.5 fC from the sequencer in d_cosim: 4 of 4 hits with peaks of 97.3 to 98.5 mV above the baseline, 0 of 4 with peaks of 32.4 to 32.8 mV, and a latency of 0.64 us from the injection edge. The baseline before each strobe is 142 to 144 mV, 6 to 8 mV below `vblr`, which stands open in `signoff/pending`; `shout` reaches 49 mV on the injector's opposite pulse. The core alone (`signoff sim signoff/kamfe.toml cspa --corner tt`, schematic) has 75.9 dB of open-loop gain, 75 and 83 degrees of phase margin at 5 and 10 pF, and a pole-zero residual of 0.41 % of the peak 6 us after a 13 fC event.

## Use

`make` runs the channel at typical and prints its hits. `make test` runs what CI runs: the sequencer's directed test in Icarus, the tests of our own measurement scripts, and then `signoff run` on each configuration in `signoff/`.

`signoff` is a required tool, together with ngspice (with d_cosim and its Icarus shim), Icarus Verilog, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. Only its last line SIGNOFF PASS is signed off. While rows stand in `signoff/pending` a run ends SIGNOFF OPEN.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the channel top |
| `bench/` | ngspice decks, one a bench, with the shared detector, reference and idle-input fragments (`*.inc`) and the noise-contribution script |
| `rtl/` | the test sequencer and its d_cosim wrapper |
| `tests/` | own tests and their cases |
| `signoff/` | the locked limits, the configurations and the pending list |
| `doc/` | the design review and the design notes |
