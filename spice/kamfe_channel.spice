* kamfe channel
.subckt kamfe_channel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdd vss

xbias iref settle vr2 ibias_core ibias_pzamp ibias_shaper ibias_blr ibias_disc vdd vss kamfe_bias
xinject in vinj strobe vdd vss kamfe_inject
xcore in in in out vg2 settle ibias_core vdd vss kamfe_core
xpzamp vg2 pzout pzout vr2 trim2 trim1 trim0 ibias_pzamp vdd vss kamfe_pzamp
xshaper pzout loop loop shout vhold trim2 trim1 trim0 ibias_shaper vdd vss kamfe_shaper
xblr shout vblr vhold settle ibias_blr vdd vss kamfe_blr
xdisc shout vth hit ibias_disc vdd vss kamfe_disc

* wire loads between the blocks
cw_in in vss 10f
cw_out out vss 5f
cw_vg2 vg2 vss 5f
cw_pzout pzout vss 5f
cw_loop loop vss 5f
cw_shout shout vss 10f
cw_vhold vhold vss 5f
cw_vr2 vr2 vss 5f
cw_hit hit vss 5f
cw_settle settle vss 5f
cw_trim2 trim2 vss 3f
cw_trim1 trim1 vss 3f
cw_trim0 trim0 vss 3f
cw_ibias_core ibias_core vss 3f
cw_ibias_pzamp ibias_pzamp vss 3f
cw_ibias_shaper ibias_shaper vss 3f
cw_ibias_blr ibias_blr vss 3f
cw_ibias_disc ibias_disc vss 3f
.ends kamfe_channel
