* detector capacitance
* 5 pF whatever the deck's own while a trim search runs
.param search=0
cdetector in 0 {cdet + search*(5p - cdet)}

* leakage either way, from reverse-biased bench diodes
* XTI and EG at zero hold the saturation current, and so the leakage, at every temperature.
ddrawn 0 in drawn_leakage
dsourced in vdd sourced_leakage
.model drawn_leakage d(is={drawn} xti=0 eg=0)
.model sourced_leakage d(is={sourced} xti=0 eg=0)
