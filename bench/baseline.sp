* kamfe baseline: shaper output level at rest, one mismatch sample a run
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215

.include channel.inc

.options method=gear reltol=1e-4
.save v(shout)
.tran 10n 10u

.meas tran level avg v(shout) from=5u to=10u
.meas tran drift pp v(shout) from=5u to=10u
.meas tran baseline_mv param='level*1000'
.meas tran drift_mv param='drift*1000'
.end
