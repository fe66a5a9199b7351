* kamfe baseline: shaper output level at rest, one mismatch sample a run
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215

vsupply vdd 0 {vdd}
vground vss 0 0

.include detector.inc
.include references.inc
.include idle.inc

xchannel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdd vss kamfe_channel
chit hit 0 20f

.options method=gear reltol=1e-4
.save v(shout)
.tran 10n 10u

.meas tran level avg v(shout) from=5u to=10u
.meas tran drift pp v(shout) from=5u to=10u
.meas tran baseline_mv param='level*1000'
.meas tran drift_mv param='drift*1000'
.end
