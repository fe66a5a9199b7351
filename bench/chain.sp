* kamfe chain: real-pole amplifier, shaper and baseline restorer
.include ../spice/kamfe_ota.spice
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_blr.spice
.param code=3
.param step13=26m
.param step66=132m
.param step80=160m
.param plate_level=0.2
.param tstep=20u
.param idc=40n

* Three chains run side by side with 0, +40 and -40 nA into vg2. Chain a carries 13 fC
* and the supply meters, chain b 66 fC, chain c 13 fC. Chain d takes 80 fC on code 0, which
* drives pzout more than the 300 mV that 66 fC will need at the slow corner on its code.
.csparam tstep={tstep}
.csparam code={code}

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

* block supplies, each with its bias current
vmeter_pzamp vdda vdd_pzamp 0
vmeter_shaper vdda vdd_shaper 0
vmeter_blr vdda vdd_blr 0

* trim code from the sequencer
vtrim2 trim2_far 0 {vdd*floor(code/4)}
vtrim1 trim1_far 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_far 0 {vdd*(code-2*floor(code/2))}
rtrim2 trim2_far trim2 1k
rtrim1 trim1_far trim1 1k
rtrim0 trim0_far trim0 1k

* settle low from the start, so the operating point is the settled baseline
vsettle settle_far 0 0
rsettle settle_far settle 1k

* chain a, 0 nA, 13 fC
ipzamp_a vdd_pzamp ibias_pzamp_a 5u
rpzamp_a vdd_pzamp ibias_pzamp_a 10meg
ishaper_a vdd_shaper ibias_shaper_a 5u
rshaper_a vdd_shaper ibias_shaper_a 10meg
iblr_a vdd_blr ibias_blr_a 1u
rblr_a vdd_blr ibias_blr_a 10meg
vr2_source_a vr2_far_a 0 0.45
rr2_source_a vr2_far_a vr2_a 10k
cr2_decouple_a vr2_a 0 10n
vblr_source_a vblr_far_a 0 0.15
rblr_source_a vblr_far_a vblr_a 10k
cblr_decouple_a vblr_a 0 10n
* Cpz stand-in: 2 pF stepped by 26 mV, four times 13 fC on the core's 0.5 pF
xcpz_a vg2_a plate_a cap_cmim w=36.46u l=36.46u
vplate_a plate_far_a 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_a plate_far_a plate_a 50
xpzamp_a vg2_a pzout_a pzout_a vr2_a trim2 trim1 trim0 ibias_pzamp_a vdd_pzamp vssa vddd vssd vssi kamfe_pzamp
xshaper_a pzout_a loop_a loop_a shout_a vhold_a trim2 trim1 trim0 ibias_shaper_a vdd_shaper vssa vddd vssd vssi kamfe_shaper
xblr_a shout_a vblr_a vhold_a settle ibias_blr_a vdd_blr vssa vddd vssd vssi kamfe_blr
* discriminator input stand-in
cdisc_a shout_a 0 50f

* chain b, +40 nA, 66 fC
ipzamp_b vdda ibias_pzamp_b 5u
rpzamp_b vdda ibias_pzamp_b 10meg
ishaper_b vdda ibias_shaper_b 5u
rshaper_b vdda ibias_shaper_b 10meg
iblr_b vdda ibias_blr_b 1u
rblr_b vdda ibias_blr_b 10meg
vr2_source_b vr2_far_b 0 0.45
rr2_source_b vr2_far_b vr2_b 10k
cr2_decouple_b vr2_b 0 10n
vblr_source_b vblr_far_b 0 0.15
rblr_source_b vblr_far_b vblr_b 10k
cblr_decouple_b vblr_b 0 10n
* leakage copies from the core stand-in: a current source with the copies' output resistance
idc_b 0 vg2_b {idc}
rdc_b vg2_b 0 1g
xcpz_b vg2_b plate_b cap_cmim w=36.46u l=36.46u
vplate_b plate_far_b 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step66})
rplate_b plate_far_b plate_b 50
xpzamp_b vg2_b pzout_b pzout_b vr2_b trim2 trim1 trim0 ibias_pzamp_b vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_b pzout_b loop_b loop_b shout_b vhold_b trim2 trim1 trim0 ibias_shaper_b vdda vssa vddd vssd vssi kamfe_shaper
xblr_b shout_b vblr_b vhold_b settle ibias_blr_b vdda vssa vddd vssd vssi kamfe_blr
cdisc_b shout_b 0 50f

* chain c, -40 nA, 13 fC
ipzamp_c vdda ibias_pzamp_c 5u
rpzamp_c vdda ibias_pzamp_c 10meg
ishaper_c vdda ibias_shaper_c 5u
rshaper_c vdda ibias_shaper_c 10meg
iblr_c vdda ibias_blr_c 1u
rblr_c vdda ibias_blr_c 10meg
vr2_source_c vr2_far_c 0 0.45
rr2_source_c vr2_far_c vr2_c 10k
cr2_decouple_c vr2_c 0 10n
vblr_source_c vblr_far_c 0 0.15
rblr_source_c vblr_far_c vblr_c 10k
cblr_decouple_c vblr_c 0 10n
idc_c vg2_c 0 {idc}
rdc_c vg2_c 0 1g
xcpz_c vg2_c plate_c cap_cmim w=36.46u l=36.46u
vplate_c plate_far_c 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_c plate_far_c plate_c 50
xpzamp_c vg2_c pzout_c pzout_c vr2_c trim2 trim1 trim0 ibias_pzamp_c vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_c pzout_c loop_c loop_c shout_c vhold_c trim2 trim1 trim0 ibias_shaper_c vdda vssa vddd vssd vssi kamfe_shaper
xblr_c shout_c vblr_c vhold_c settle ibias_blr_c vdda vssa vddd vssd vssi kamfe_blr
cdisc_c shout_c 0 50f

* chain d, +40 nA, 80 fC, code 0
ipzamp_d vdda ibias_pzamp_d 5u
rpzamp_d vdda ibias_pzamp_d 10meg
ishaper_d vdda ibias_shaper_d 5u
rshaper_d vdda ibias_shaper_d 10meg
iblr_d vdda ibias_blr_d 1u
rblr_d vdda ibias_blr_d 10meg
vr2_source_d vr2_far_d 0 0.45
rr2_source_d vr2_far_d vr2_d 10k
cr2_decouple_d vr2_d 0 10n
vblr_source_d vblr_far_d 0 0.15
rblr_source_d vblr_far_d vblr_d 10k
cblr_decouple_d vblr_d 0 10n
vtrim_low trim_low_far 0 0
rtrim_low trim_low_far trim_low 1k
idc_d 0 vg2_d {idc}
rdc_d vg2_d 0 1g
xcpz_d vg2_d plate_d cap_cmim w=36.46u l=36.46u
vplate_d plate_far_d 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step80})
rplate_d plate_far_d plate_d 50
xpzamp_d vg2_d pzout_d pzout_d vr2_d trim_low trim_low trim_low ibias_pzamp_d vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_d pzout_d loop_d loop_d shout_d vhold_d trim_low trim_low trim_low ibias_shaper_d vdda vssa vddd vssd vssi kamfe_shaper
xblr_d shout_d vblr_d vhold_d settle ibias_blr_d vdda vssa vddd vssd vssi kamfe_blr
cdisc_d shout_d 0 50f

.options method=gear reltol=1e-4
.save v(shout_a) v(shout_b) v(shout_c) v(shout_d) v(pzout_a) v(pzout_b) v(pzout_c) v(pzout_d)
+ v(vr2_a) v(vr2_b) v(vr2_c) v(vr2_d)
+ i(vmeter_pzamp) i(vmeter_shaper) i(vmeter_blr)

.control
tran 10n 330u 0 20n

* baseline and offsets before the pulse
meas tran base_a avg v(shout_a) from=10u to=20u
meas tran base_b avg v(shout_b) from=10u to=20u
meas tran base_c avg v(shout_c) from=10u to=20u
meas tran pzout_level_a avg v(pzout_a) from=10u to=20u
meas tran pzout_level_b avg v(pzout_b) from=10u to=20u
meas tran pzout_level_c avg v(pzout_c) from=10u to=20u
meas tran pzout_level_d avg v(pzout_d) from=10u to=20u
meas tran vr2_level_a avg v(vr2_a) from=10u to=20u
meas tran vr2_level_b avg v(vr2_b) from=10u to=20u
meas tran vr2_level_c avg v(vr2_c) from=10u to=20u

* peaks
* The peak time is where the slope of shout crosses zero, so it does not depend on the step size.
meas tran top_a max v(shout_a) from=20u to=30u
meas tran top_b max v(shout_b) from=20u to=30u
meas tran top_c max v(shout_c) from=20u to=30u
let slope_a = deriv(v(shout_a))
meas tran peak_at_a when slope_a=0 fall=1 from=20.3u to=25u
meas tran pzout_low_b min v(pzout_b) from=20u to=25u
meas tran pzout_low_d min v(pzout_d) from=20u to=25u
meas tran base_d avg v(shout_d) from=10u to=20u
meas tran top_d max v(shout_d) from=20u to=30u

* excursion from 6 us to 300 us after the peak
meas tran tail_max_a max v(shout_a) from=27u to=321u
meas tran tail_min_a min v(shout_a) from=27u to=321u
meas tran tail_max_b max v(shout_b) from=27u to=321u
meas tran tail_min_b min v(shout_b) from=27u to=321u
meas tran pzout_after_b avg v(pzout_b) from=310u to=320u
meas tran tail_max_d max v(shout_d) from=27u to=321u
meas tran tail_min_d min v(shout_d) from=27u to=321u

* supply current of each block, bias included
meas tran current_pzamp avg i(vmeter_pzamp) from=10u to=20u
meas tran current_shaper avg i(vmeter_shaper) from=10u to=20u
meas tran current_blr avg i(vmeter_blr) from=10u to=20u

let baseline_mv = base_a*1000
let gain_mv_per_fc = (top_a-base_a)*1000/13
let gain_neg_mv_per_fc = (top_c-base_c)*1000/13
let peak_time_us = (peak_at_a-tstep-5n)*1e6
let pzout_offset_0na_mv = (pzout_level_a-vr2_level_a)*1000
let pzout_offset_pos_mv = (pzout_level_b-vr2_level_b)*1000
let pzout_offset_neg_mv = (pzout_level_c-vr2_level_c)*1000
let pzout_swing_66fc_mv = (pzout_level_b-pzout_low_b)*1000
let pzout_low_66fc_mv = pzout_low_b*1000
let pzout_return_66fc_mv = (pzout_after_b-pzout_level_b)*1000
let peak_66fc_mv = (top_b-base_b)*1000
let pzout_swing_80fc_code0_mv = (pzout_level_d-pzout_low_d)*1000
let pzout_low_80fc_code0_mv = pzout_low_d*1000
let peak_80fc_code0_mv = (top_d-base_d)*1000
let tail_13fc_pct = max(tail_max_a-base_a, base_a-tail_min_a)/(top_a-base_a)*100
let tail_66fc_pct = max(tail_max_b-base_b, base_b-tail_min_b)/(top_b-base_b)*100
let tail_80fc_code0_pct = max(tail_max_d-base_d, base_d-tail_min_d)/(top_d-base_d)*100
let trim_code = code
let pzamp_current_ua = current_pzamp*1e6
let shaper_current_ua = current_shaper*1e6
let blr_current_ua = current_blr*1e6
print baseline_mv gain_mv_per_fc gain_neg_mv_per_fc peak_time_us trim_code
print pzout_offset_0na_mv pzout_offset_pos_mv pzout_offset_neg_mv
print pzout_swing_66fc_mv pzout_low_66fc_mv pzout_return_66fc_mv peak_66fc_mv
print pzout_swing_80fc_code0_mv pzout_low_80fc_code0_mv peak_80fc_code0_mv
print tail_13fc_pct tail_66fc_pct tail_80fc_code0_pct
print pzamp_current_ua shaper_current_ua blr_current_ua
.endc
.end
