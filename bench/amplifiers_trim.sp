* kamfe amplifiers: peaking time against the trim code
.include ../spice/kamfe_ota.spice
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_blr.spice
.param step13=26m
.param plate_level=0.2
.param tstep=20u

* One chain per code, each with 13 fC and settle low from the start, so the operating point
* is the settled baseline. Each has a 2 pF Cpz stand-in stepped by 26 mV (four times 13 fC on
* the core's 0.5 pF) and a 50 fF stand-in of the discriminator's input.

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0
vsettle settle_far 0 0
rsettle settle_far settle 1k

* code 0
vtrim2_0 trim2_far_0 0 0
vtrim1_0 trim1_far_0 0 0
vtrim0_0 trim0_far_0 0 0
rtrim2_0 trim2_far_0 trim2_0 1k
rtrim1_0 trim1_far_0 trim1_0 1k
rtrim0_0 trim0_far_0 trim0_0 1k
ipzamp_0 vdda ibias_pzamp_0 5u
rpzamp_0 vdda ibias_pzamp_0 10meg
ishaper_0 vdda ibias_shaper_0 5u
rshaper_0 vdda ibias_shaper_0 10meg
iblr_0 vdda ibias_blr_0 1u
rblr_0 vdda ibias_blr_0 10meg
vr2_source_0 vr2_far_0 0 0.45
rr2_source_0 vr2_far_0 vr2_0 10k
cr2_decouple_0 vr2_0 0 10n
vblr_source_0 vblr_far_0 0 0.15
rblr_source_0 vblr_far_0 vblr_0 10k
cblr_decouple_0 vblr_0 0 10n
xcpz_0 vg2_0 plate_0 cap_cmim w=36.46u l=36.46u
vplate_0 plate_far_0 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_0 plate_far_0 plate_0 50
xpzamp_0 vg2_0 pzout_0 pzout_0 vr2_0 trim2_0 trim1_0 trim0_0 ibias_pzamp_0 vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_0 pzout_0 loop_0 loop_0 shout_0 vhold_0 trim2_0 trim1_0 trim0_0 ibias_shaper_0 vdda vssa vddd vssd vssi kamfe_shaper
xblr_0 shout_0 vblr_0 vhold_0 settle ibias_blr_0 vdda vssa vddd vssd vssi kamfe_blr
cdisc_0 shout_0 0 50f

* code 1
vtrim2_1 trim2_far_1 0 0
vtrim1_1 trim1_far_1 0 0
vtrim0_1 trim0_far_1 0 {vdd}
rtrim2_1 trim2_far_1 trim2_1 1k
rtrim1_1 trim1_far_1 trim1_1 1k
rtrim0_1 trim0_far_1 trim0_1 1k
ipzamp_1 vdda ibias_pzamp_1 5u
rpzamp_1 vdda ibias_pzamp_1 10meg
ishaper_1 vdda ibias_shaper_1 5u
rshaper_1 vdda ibias_shaper_1 10meg
iblr_1 vdda ibias_blr_1 1u
rblr_1 vdda ibias_blr_1 10meg
vr2_source_1 vr2_far_1 0 0.45
rr2_source_1 vr2_far_1 vr2_1 10k
cr2_decouple_1 vr2_1 0 10n
vblr_source_1 vblr_far_1 0 0.15
rblr_source_1 vblr_far_1 vblr_1 10k
cblr_decouple_1 vblr_1 0 10n
xcpz_1 vg2_1 plate_1 cap_cmim w=36.46u l=36.46u
vplate_1 plate_far_1 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_1 plate_far_1 plate_1 50
xpzamp_1 vg2_1 pzout_1 pzout_1 vr2_1 trim2_1 trim1_1 trim0_1 ibias_pzamp_1 vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_1 pzout_1 loop_1 loop_1 shout_1 vhold_1 trim2_1 trim1_1 trim0_1 ibias_shaper_1 vdda vssa vddd vssd vssi kamfe_shaper
xblr_1 shout_1 vblr_1 vhold_1 settle ibias_blr_1 vdda vssa vddd vssd vssi kamfe_blr
cdisc_1 shout_1 0 50f

* code 2
vtrim2_2 trim2_far_2 0 0
vtrim1_2 trim1_far_2 0 {vdd}
vtrim0_2 trim0_far_2 0 0
rtrim2_2 trim2_far_2 trim2_2 1k
rtrim1_2 trim1_far_2 trim1_2 1k
rtrim0_2 trim0_far_2 trim0_2 1k
ipzamp_2 vdda ibias_pzamp_2 5u
rpzamp_2 vdda ibias_pzamp_2 10meg
ishaper_2 vdda ibias_shaper_2 5u
rshaper_2 vdda ibias_shaper_2 10meg
iblr_2 vdda ibias_blr_2 1u
rblr_2 vdda ibias_blr_2 10meg
vr2_source_2 vr2_far_2 0 0.45
rr2_source_2 vr2_far_2 vr2_2 10k
cr2_decouple_2 vr2_2 0 10n
vblr_source_2 vblr_far_2 0 0.15
rblr_source_2 vblr_far_2 vblr_2 10k
cblr_decouple_2 vblr_2 0 10n
xcpz_2 vg2_2 plate_2 cap_cmim w=36.46u l=36.46u
vplate_2 plate_far_2 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_2 plate_far_2 plate_2 50
xpzamp_2 vg2_2 pzout_2 pzout_2 vr2_2 trim2_2 trim1_2 trim0_2 ibias_pzamp_2 vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_2 pzout_2 loop_2 loop_2 shout_2 vhold_2 trim2_2 trim1_2 trim0_2 ibias_shaper_2 vdda vssa vddd vssd vssi kamfe_shaper
xblr_2 shout_2 vblr_2 vhold_2 settle ibias_blr_2 vdda vssa vddd vssd vssi kamfe_blr
cdisc_2 shout_2 0 50f

* code 3
vtrim2_3 trim2_far_3 0 0
vtrim1_3 trim1_far_3 0 {vdd}
vtrim0_3 trim0_far_3 0 {vdd}
rtrim2_3 trim2_far_3 trim2_3 1k
rtrim1_3 trim1_far_3 trim1_3 1k
rtrim0_3 trim0_far_3 trim0_3 1k
ipzamp_3 vdda ibias_pzamp_3 5u
rpzamp_3 vdda ibias_pzamp_3 10meg
ishaper_3 vdda ibias_shaper_3 5u
rshaper_3 vdda ibias_shaper_3 10meg
iblr_3 vdda ibias_blr_3 1u
rblr_3 vdda ibias_blr_3 10meg
vr2_source_3 vr2_far_3 0 0.45
rr2_source_3 vr2_far_3 vr2_3 10k
cr2_decouple_3 vr2_3 0 10n
vblr_source_3 vblr_far_3 0 0.15
rblr_source_3 vblr_far_3 vblr_3 10k
cblr_decouple_3 vblr_3 0 10n
xcpz_3 vg2_3 plate_3 cap_cmim w=36.46u l=36.46u
vplate_3 plate_far_3 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_3 plate_far_3 plate_3 50
xpzamp_3 vg2_3 pzout_3 pzout_3 vr2_3 trim2_3 trim1_3 trim0_3 ibias_pzamp_3 vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_3 pzout_3 loop_3 loop_3 shout_3 vhold_3 trim2_3 trim1_3 trim0_3 ibias_shaper_3 vdda vssa vddd vssd vssi kamfe_shaper
xblr_3 shout_3 vblr_3 vhold_3 settle ibias_blr_3 vdda vssa vddd vssd vssi kamfe_blr
cdisc_3 shout_3 0 50f

* code 4
vtrim2_4 trim2_far_4 0 {vdd}
vtrim1_4 trim1_far_4 0 0
vtrim0_4 trim0_far_4 0 0
rtrim2_4 trim2_far_4 trim2_4 1k
rtrim1_4 trim1_far_4 trim1_4 1k
rtrim0_4 trim0_far_4 trim0_4 1k
ipzamp_4 vdda ibias_pzamp_4 5u
rpzamp_4 vdda ibias_pzamp_4 10meg
ishaper_4 vdda ibias_shaper_4 5u
rshaper_4 vdda ibias_shaper_4 10meg
iblr_4 vdda ibias_blr_4 1u
rblr_4 vdda ibias_blr_4 10meg
vr2_source_4 vr2_far_4 0 0.45
rr2_source_4 vr2_far_4 vr2_4 10k
cr2_decouple_4 vr2_4 0 10n
vblr_source_4 vblr_far_4 0 0.15
rblr_source_4 vblr_far_4 vblr_4 10k
cblr_decouple_4 vblr_4 0 10n
xcpz_4 vg2_4 plate_4 cap_cmim w=36.46u l=36.46u
vplate_4 plate_far_4 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_4 plate_far_4 plate_4 50
xpzamp_4 vg2_4 pzout_4 pzout_4 vr2_4 trim2_4 trim1_4 trim0_4 ibias_pzamp_4 vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_4 pzout_4 loop_4 loop_4 shout_4 vhold_4 trim2_4 trim1_4 trim0_4 ibias_shaper_4 vdda vssa vddd vssd vssi kamfe_shaper
xblr_4 shout_4 vblr_4 vhold_4 settle ibias_blr_4 vdda vssa vddd vssd vssi kamfe_blr
cdisc_4 shout_4 0 50f

* code 5
vtrim2_5 trim2_far_5 0 {vdd}
vtrim1_5 trim1_far_5 0 0
vtrim0_5 trim0_far_5 0 {vdd}
rtrim2_5 trim2_far_5 trim2_5 1k
rtrim1_5 trim1_far_5 trim1_5 1k
rtrim0_5 trim0_far_5 trim0_5 1k
ipzamp_5 vdda ibias_pzamp_5 5u
rpzamp_5 vdda ibias_pzamp_5 10meg
ishaper_5 vdda ibias_shaper_5 5u
rshaper_5 vdda ibias_shaper_5 10meg
iblr_5 vdda ibias_blr_5 1u
rblr_5 vdda ibias_blr_5 10meg
vr2_source_5 vr2_far_5 0 0.45
rr2_source_5 vr2_far_5 vr2_5 10k
cr2_decouple_5 vr2_5 0 10n
vblr_source_5 vblr_far_5 0 0.15
rblr_source_5 vblr_far_5 vblr_5 10k
cblr_decouple_5 vblr_5 0 10n
xcpz_5 vg2_5 plate_5 cap_cmim w=36.46u l=36.46u
vplate_5 plate_far_5 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_5 plate_far_5 plate_5 50
xpzamp_5 vg2_5 pzout_5 pzout_5 vr2_5 trim2_5 trim1_5 trim0_5 ibias_pzamp_5 vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_5 pzout_5 loop_5 loop_5 shout_5 vhold_5 trim2_5 trim1_5 trim0_5 ibias_shaper_5 vdda vssa vddd vssd vssi kamfe_shaper
xblr_5 shout_5 vblr_5 vhold_5 settle ibias_blr_5 vdda vssa vddd vssd vssi kamfe_blr
cdisc_5 shout_5 0 50f

* code 6
vtrim2_6 trim2_far_6 0 {vdd}
vtrim1_6 trim1_far_6 0 {vdd}
vtrim0_6 trim0_far_6 0 0
rtrim2_6 trim2_far_6 trim2_6 1k
rtrim1_6 trim1_far_6 trim1_6 1k
rtrim0_6 trim0_far_6 trim0_6 1k
ipzamp_6 vdda ibias_pzamp_6 5u
rpzamp_6 vdda ibias_pzamp_6 10meg
ishaper_6 vdda ibias_shaper_6 5u
rshaper_6 vdda ibias_shaper_6 10meg
iblr_6 vdda ibias_blr_6 1u
rblr_6 vdda ibias_blr_6 10meg
vr2_source_6 vr2_far_6 0 0.45
rr2_source_6 vr2_far_6 vr2_6 10k
cr2_decouple_6 vr2_6 0 10n
vblr_source_6 vblr_far_6 0 0.15
rblr_source_6 vblr_far_6 vblr_6 10k
cblr_decouple_6 vblr_6 0 10n
xcpz_6 vg2_6 plate_6 cap_cmim w=36.46u l=36.46u
vplate_6 plate_far_6 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_6 plate_far_6 plate_6 50
xpzamp_6 vg2_6 pzout_6 pzout_6 vr2_6 trim2_6 trim1_6 trim0_6 ibias_pzamp_6 vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_6 pzout_6 loop_6 loop_6 shout_6 vhold_6 trim2_6 trim1_6 trim0_6 ibias_shaper_6 vdda vssa vddd vssd vssi kamfe_shaper
xblr_6 shout_6 vblr_6 vhold_6 settle ibias_blr_6 vdda vssa vddd vssd vssi kamfe_blr
cdisc_6 shout_6 0 50f

* code 7
vtrim2_7 trim2_far_7 0 {vdd}
vtrim1_7 trim1_far_7 0 {vdd}
vtrim0_7 trim0_far_7 0 {vdd}
rtrim2_7 trim2_far_7 trim2_7 1k
rtrim1_7 trim1_far_7 trim1_7 1k
rtrim0_7 trim0_far_7 trim0_7 1k
ipzamp_7 vdda ibias_pzamp_7 5u
rpzamp_7 vdda ibias_pzamp_7 10meg
ishaper_7 vdda ibias_shaper_7 5u
rshaper_7 vdda ibias_shaper_7 10meg
iblr_7 vdda ibias_blr_7 1u
rblr_7 vdda ibias_blr_7 10meg
vr2_source_7 vr2_far_7 0 0.45
rr2_source_7 vr2_far_7 vr2_7 10k
cr2_decouple_7 vr2_7 0 10n
vblr_source_7 vblr_far_7 0 0.15
rblr_source_7 vblr_far_7 vblr_7 10k
cblr_decouple_7 vblr_7 0 10n
xcpz_7 vg2_7 plate_7 cap_cmim w=36.46u l=36.46u
vplate_7 plate_far_7 0 pwl(0 {plate_level} {tstep} {plate_level} {tstep+10n} {plate_level+step13})
rplate_7 plate_far_7 plate_7 50
xpzamp_7 vg2_7 pzout_7 pzout_7 vr2_7 trim2_7 trim1_7 trim0_7 ibias_pzamp_7 vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_7 pzout_7 loop_7 loop_7 shout_7 vhold_7 trim2_7 trim1_7 trim0_7 ibias_shaper_7 vdda vssa vddd vssd vssi kamfe_shaper
xblr_7 shout_7 vblr_7 vhold_7 settle ibias_blr_7 vdda vssa vddd vssd vssi kamfe_blr
cdisc_7 shout_7 0 50f

.options method=gear reltol=1e-4
.save v(shout_0) v(shout_1) v(shout_2) v(shout_3) v(shout_4) v(shout_5) v(shout_6) v(shout_7)

.control
tran 10n 24u 0 10n
let slope_0 = deriv(v(shout_0))
meas tran peak_at_0 when slope_0=0 fall=1 from=20.3u to=23u
meas tran base_0 find v(shout_0) at=19.9u
meas tran top_0 max v(shout_0) from=20u to=23u
let slope_1 = deriv(v(shout_1))
meas tran peak_at_1 when slope_1=0 fall=1 from=20.3u to=23u
meas tran base_1 find v(shout_1) at=19.9u
meas tran top_1 max v(shout_1) from=20u to=23u
let slope_2 = deriv(v(shout_2))
meas tran peak_at_2 when slope_2=0 fall=1 from=20.3u to=23u
meas tran base_2 find v(shout_2) at=19.9u
meas tran top_2 max v(shout_2) from=20u to=23u
let slope_3 = deriv(v(shout_3))
meas tran peak_at_3 when slope_3=0 fall=1 from=20.3u to=23u
meas tran base_3 find v(shout_3) at=19.9u
meas tran top_3 max v(shout_3) from=20u to=23u
let slope_4 = deriv(v(shout_4))
meas tran peak_at_4 when slope_4=0 fall=1 from=20.3u to=23u
meas tran base_4 find v(shout_4) at=19.9u
meas tran top_4 max v(shout_4) from=20u to=23u
let slope_5 = deriv(v(shout_5))
meas tran peak_at_5 when slope_5=0 fall=1 from=20.3u to=23u
meas tran base_5 find v(shout_5) at=19.9u
meas tran top_5 max v(shout_5) from=20u to=23u
let slope_6 = deriv(v(shout_6))
meas tran peak_at_6 when slope_6=0 fall=1 from=20.3u to=23u
meas tran base_6 find v(shout_6) at=19.9u
meas tran top_6 max v(shout_6) from=20u to=23u
let slope_7 = deriv(v(shout_7))
meas tran peak_at_7 when slope_7=0 fall=1 from=20.3u to=23u
meas tran base_7 find v(shout_7) at=19.9u
meas tran top_7 max v(shout_7) from=20u to=23u

* peaking time from the injection edge, and gain
let peak_time_code0_us = (peak_at_0-20.005u)*1e6
let gain_code0_mv_per_fc = (top_0-base_0)*1000/13
let peak_time_code1_us = (peak_at_1-20.005u)*1e6
let gain_code1_mv_per_fc = (top_1-base_1)*1000/13
let peak_time_code2_us = (peak_at_2-20.005u)*1e6
let gain_code2_mv_per_fc = (top_2-base_2)*1000/13
let peak_time_code3_us = (peak_at_3-20.005u)*1e6
let gain_code3_mv_per_fc = (top_3-base_3)*1000/13
let peak_time_code4_us = (peak_at_4-20.005u)*1e6
let gain_code4_mv_per_fc = (top_4-base_4)*1000/13
let peak_time_code5_us = (peak_at_5-20.005u)*1e6
let gain_code5_mv_per_fc = (top_5-base_5)*1000/13
let peak_time_code6_us = (peak_at_6-20.005u)*1e6
let gain_code6_mv_per_fc = (top_6-base_6)*1000/13
let peak_time_code7_us = (peak_at_7-20.005u)*1e6
let gain_code7_mv_per_fc = (top_7-base_7)*1000/13
let monotonic = (peak_at_1 gt peak_at_0) * (peak_at_2 gt peak_at_1) * (peak_at_3 gt peak_at_2) * (peak_at_4 gt peak_at_3) * (peak_at_5 gt peak_at_4) * (peak_at_6 gt peak_at_5) * (peak_at_7 gt peak_at_6)
let largest_step_pct = max(max(max(max(max(max((peak_at_1-peak_at_0),(peak_at_2-peak_at_1)),(peak_at_3-peak_at_2)),(peak_at_4-peak_at_3)),(peak_at_5-peak_at_4)),(peak_at_6-peak_at_5)),(peak_at_7-peak_at_6))/(peak_at_3-20.005u)*100
print peak_time_code0_us peak_time_code1_us peak_time_code2_us peak_time_code3_us peak_time_code4_us peak_time_code5_us peak_time_code6_us peak_time_code7_us
print gain_code0_mv_per_fc gain_code1_mv_per_fc gain_code2_mv_per_fc gain_code3_mv_per_fc gain_code4_mv_per_fc gain_code5_mv_per_fc gain_code6_mv_per_fc gain_code7_mv_per_fc
print monotonic largest_step_pct
.endc
.end
