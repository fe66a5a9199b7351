* kamfe swing: pzout, shout and the CSPA's out at 13, 66 and 100 fC on the die's code
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.param charge=13f tstep=20u

.include ../bench/channel.inc

.include ../bench/charge.inc
.include ../bench/trim_search.inc

.options method=gear reltol=1e-4
.save v(shout) v(xchannel.pzout) v(xchannel.vr2) v(xchannel.out)
.csparam tstep={tstep}

.control
* Each pulse runs alone, so the figures are kept in the constant plot.
let swing = vector(12)
let before = tstep - 2u
let after = tstep + 5u

* 13 fC
alterparam charge = 13f
reset
tran 5n 30u
meas tran vr2_13 avg v(xchannel.vr2) from=$&before to=$&tstep
meas tran out_base_13 avg v(xchannel.out) from=$&before to=$&tstep
meas tran out_top_13 max v(xchannel.out) from=$&tstep to=$&after
meas tran pzout_base_13 avg v(xchannel.pzout) from=$&before to=$&tstep
meas tran pzout_min_13 min v(xchannel.pzout) from=$&tstep to=$&after
meas tran shout_base_13 avg v(shout) from=$&before to=$&tstep
meas tran shout_top_13 max v(shout) from=$&tstep to=$&after
let swing[0] = vr2_13
let swing[1] = out_top_13 - out_base_13
let swing[2] = pzout_base_13 - pzout_min_13
let swing[3] = shout_top_13 - shout_base_13
destroy all

* 66 fC
alterparam charge = 66f
reset
tran 5n 30u
meas tran out_base_66 avg v(xchannel.out) from=$&before to=$&tstep
meas tran out_top_66 max v(xchannel.out) from=$&tstep to=$&after
meas tran pzout_base_66 avg v(xchannel.pzout) from=$&before to=$&tstep
meas tran pzout_min_66 min v(xchannel.pzout) from=$&tstep to=$&after
meas tran shout_base_66 avg v(shout) from=$&before to=$&tstep
meas tran shout_top_66 max v(shout) from=$&tstep to=$&after
let swing[4] = out_top_66 - out_base_66
let swing[5] = pzout_base_66 - pzout_min_66
let swing[6] = pzout_min_66
let swing[7] = shout_top_66 - shout_base_66
let swing[8] = shout_top_66
destroy all

* 100 fC, to show how far clipping is
alterparam charge = 100f
reset
tran 5n 30u
meas tran pzout_base_100 avg v(xchannel.pzout) from=$&before to=$&tstep
meas tran pzout_min_100 min v(xchannel.pzout) from=$&tstep to=$&after
meas tran shout_base_100 avg v(shout) from=$&before to=$&tstep
meas tran shout_top_100 max v(shout) from=$&tstep to=$&after
let swing[9] = pzout_min_100
let swing[10] = shout_top_100 - shout_base_100
destroy all

* figures
* Linearity is the swing per fC against that at 13 fC. The CSPA's out is read beside
* pzout and shout, so that a clipping CSPA can be told from a clipping amplifier.
let vr2_mv = swing[0] * 1e3
let out_step_13fc_mv = swing[1] * 1e3
let out_step_66fc_mv = swing[4] * 1e3
let pzout_swing_13fc_mv = swing[2] * 1e3
let pzout_swing_66fc_mv = swing[5] * 1e3
let pzout_low_66fc_mv = swing[6] * 1e3
let pzout_low_100fc_mv = swing[9] * 1e3
let shout_peak_13fc_mv = swing[3] * 1e3
let shout_peak_66fc_mv = swing[7] * 1e3
let shout_top_66fc_mv = swing[8] * 1e3
let shout_peak_100fc_mv = swing[10] * 1e3
let out_linearity_66fc_pct = (swing[4] / swing[1] * 13 / 66 - 1) * 100
let pzout_linearity_66fc_pct = (swing[5] / swing[2] * 13 / 66 - 1) * 100
let shout_linearity_66fc_pct = (swing[7] / swing[3] * 13 / 66 - 1) * 100
let shout_linearity_100fc_pct = (swing[10] / swing[3] * 13 / 100 - 1) * 100
echo "vr2_mv = $&vr2_mv"
echo "out_step_13fc_mv = $&out_step_13fc_mv"
echo "out_step_66fc_mv = $&out_step_66fc_mv"
echo "pzout_swing_13fc_mv = $&pzout_swing_13fc_mv"
echo "pzout_swing_66fc_mv = $&pzout_swing_66fc_mv"
echo "pzout_low_66fc_mv = $&pzout_low_66fc_mv"
echo "pzout_low_100fc_mv = $&pzout_low_100fc_mv"
echo "shout_peak_13fc_mv = $&shout_peak_13fc_mv"
echo "shout_peak_66fc_mv = $&shout_peak_66fc_mv"
echo "shout_top_66fc_mv = $&shout_top_66fc_mv"
echo "shout_peak_100fc_mv = $&shout_peak_100fc_mv"
echo "out_linearity_66fc_pct = $&out_linearity_66fc_pct"
echo "pzout_linearity_66fc_pct = $&pzout_linearity_66fc_pct"
echo "shout_linearity_66fc_pct = $&shout_linearity_66fc_pct"
echo "shout_linearity_100fc_pct = $&shout_linearity_100fc_pct"
.endc
.end
