* detector return, held at the level of vssi and joined to it only at this source
vdetector_return detector_return 0 0
* The sourced leakage's diode is reverse-biased from a detector bias above the return.
vdetector_bias detector_bias detector_return {vdd}

* detector capacitance
* 5 pF whatever the deck's own while a trim search runs
* A search run starts as a chip does: settle high from the operating point for 20 us,
* then the 13 fC charge 20 us after it falls.
.param search=0 search_settle=20u search_charge=40u
.csparam search_charge={search_charge}
cdetector in detector_return {cdet + search*(5p - cdet)}

* leakage either way, from reverse-biased bench diodes
* XTI and EG at zero hold the saturation current, and so the leakage, at every temperature.
ddrawn detector_return in drawn_leakage
dsourced in detector_bias sourced_leakage
.model drawn_leakage d(is={drawn} xti=0 eg=0)
.model sourced_leakage d(is={sourced} xti=0 eg=0)
