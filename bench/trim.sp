* kamfe trim: the die's trim code, found without the sequencer
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.param charge=13f tstep=20u

.include channel.inc

.include charge.inc
.include trim_search.inc

.options method=gear reltol=1e-4
.save v(shout)
.csparam tstep={tstep}
.end
