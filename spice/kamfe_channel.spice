* kamfe channel
.subckt kamfe_channel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdda vssa vddd vssd vssi

xbias iref settle vr2 ibias_core ibias_pzamp ibias_shaper ibias_blr ibias_disc vdda vssa vssi kamfe_bias
xinject in vinj strobe vssa vddd vssd vssi kamfe_inject
xcore in in in out vg2 settle ibias_core vdda vssa vddd vssd vssi kamfe_core
xpzamp vg2 pzout pzout vr2 trim2 trim1 trim0 ibias_pzamp vdda vssa vddd vssd vssi kamfe_pzamp
xshaper pzout loop loop shout vhold trim2 trim1 trim0 ibias_shaper vdda vssa vddd vssd vssi kamfe_shaper
xblr shout vblr vhold settle ibias_blr vdda vssa vddd vssd vssi kamfe_blr
xdisc shout vth hit ibias_disc vdda vssa vddd vssd vssi kamfe_disc

* wire loads between the blocks
cw_in in vssi 10f
cw_out out vssa 5f
cw_vg2 vg2 vssa 5f
cw_pzout pzout vssa 5f
cw_loop loop vssa 5f
cw_shout shout vssa 10f
cw_vhold vhold vssa 5f
cw_vr2 vr2 vssa 5f
cw_hit hit vssa 5f
cw_settle settle vssa 5f
cw_trim2 trim2 vssa 3f
cw_trim1 trim1 vssa 3f
cw_trim0 trim0 vssa 3f
cw_ibias_core ibias_core vssa 3f
cw_ibias_pzamp ibias_pzamp vssa 3f
cw_ibias_shaper ibias_shaper vssa 3f
cw_ibias_blr ibias_blr vssa 3f
cw_ibias_disc ibias_disc vssa 3f
.ends kamfe_channel
