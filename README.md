# kamfe

kamfe is a one-channel charge readout IP for a pixelated neutron imaging chip in IHP SG13G2. A folded-cascode charge-sensitive preamplifier with MOSFET feedback and a matched-MOSFET pole-zero pair feeds a real-pole amplifier, a CR-(RC)^2 shaper with a baseline restorer, and a ground-sensing discriminator. A test injector and a SystemVerilog sequencer let a tester fire known charges and count the hits.

```
 detector      kamfe_core          kamfe_pzamp       kamfe_shaper      kamfe_disc
 Cdet, diode -> CSPA, Cf || Mf  ->  Cpz || Mpz  ->    MFB (RC)^2    ->  PMOS SF, pair  -> hit -> kamfe_sequencer
     in          leakage servo      Rf2 || Cf2          |  vhold           | vth
                 ^                                   kamfe_blr <- vblr
 vinj -> kamfe_inject (Cinj) <- strobe (sequencer)   settle (sequencer) -> kamfe_blr, servo
```

## Status

The injector (`spice/kamfe_inject.spice`) and the sequencer (`rtl/kamfe_sequencer.sv`) are built. The core, the amplifiers, the shaper, the baseline restorer, the discriminator, the bias block, the channel top, the model and the drawn core are not built yet, and every row that needs them stands open in `signoff/pending`.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Injector charge per strobe against Cinj x Vinj, worst of 4 at 19.5 fC | 1.29 % | 2 % | `signoff sim signoff/kamfe.toml inject --corner tt` | schematic |
| Injector plate against `vinj` before each strobe, worst of 4 | below 0.001 % | 0.5 % | `signoff sim signoff/kamfe.toml inject --corner tt` | schematic |
| Sequencer directed test | 17 passed, 0 failed | no failure | `make test-rtl` (Icarus) | RTL |

## Use

`make` runs the injector bench at typical and prints its figures (the channel bench that will print the hits is not built yet). `make test` runs what CI runs: the sequencer's directed test in Icarus, then `signoff run signoff/kamfe.toml`.

`signoff` is a required tool, together with ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only its last line SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the run ends SIGNOFF OPEN.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block |
| `bench/` | ngspice decks, one a bench |
| `rtl/` | the test sequencer |
| `tests/` | own tests |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review and the design notes |
