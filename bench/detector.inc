* detector capacitance
* 5 pF whatever the deck's own while a trim search runs
* A search run starts as a chip does: settle high from the operating point for 20 us,
* then the 13 fC charge 20 us after it falls.
.param search=0 search_settle=20u search_charge=40u
.csparam search_charge={search_charge}
cdetector in 0 {cdet + search*(5p - cdet)}

* leakage either way, from reverse-biased bench diodes
* XTI and EG at zero hold the saturation current, and so the leakage, at every temperature.
ddrawn 0 in drawn_leakage
dsourced in vdd sourced_leakage
.model drawn_leakage d(is={drawn} xti=0 eg=0)
.model sourced_leakage d(is={sourced} xti=0 eg=0)
