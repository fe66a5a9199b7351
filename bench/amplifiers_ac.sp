* kamfe amplifiers: loop gains of the pole-zero amplifier and the shaper
.include ../spice/kamfe_ota.spice
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_blr.spice
.param code=3
.param ac_vr2=0
.param ac_hold=0
.param plate_level=0.2
.csparam code={code}

* The loops cannot be opened inside the cells, so each loop gain is read from its error
* voltage. The OTA's reference input is driven and T = v(inn) / (v(inp) - v(inn)), which
* keeps every load and parasitic of the loop in place. An inductor break inside copies of
* the cells gave the same margins within 1.5 degrees.

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

vtrim2 trim2_far 0 {vdd*floor(code/4)}
vtrim1 trim1_far 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_far 0 {vdd*(code-2*floor(code/2))}
rtrim2 trim2_far trim2 1k
rtrim1 trim1_far trim1 1k
rtrim0 trim0_far trim0 1k
vsettle settle_far 0 0
rsettle settle_far settle 1k

ipzamp vdda ibias_pzamp 5u
rpzamp vdda ibias_pzamp 10meg
ishaper vdda ibias_shaper 5u
rshaper vdda ibias_shaper 10meg
iblr vdda ibias_blr 1u
rblr vdda ibias_blr 10meg

* references, VR2 carrying the pole-zero amplifier's test signal
vr2_source vr2_far 0 dc 0.45 ac {ac_vr2}
rr2_source vr2_far vr2 10k
cr2_decouple vr2 0 10n
vblr_source vblr_far 0 0.15
rblr_source vblr_far vblr 10k
cblr_decouple vblr 0 10n

* Cpz stand-in on a quiet plate, and the core's DC current into vg2
xcpz vg2 plate cap_cmim w=36.46u l=36.46u
vplate plate_far 0 {plate_level}
rplate plate_far plate 50
idc 0 vg2 0
rdc vg2 0 1g

xpzamp vg2 pzout pzout vr2 trim2 trim1 trim0 ibias_pzamp vdda vssa vddd vssd vssi kamfe_pzamp
xshaper pzout loop loop shout vhold trim2 trim1 trim0 ibias_shaper vdda vssa vddd vssd vssi kamfe_shaper
xblr shout vblr vhold settle ibias_blr vdda vssa vddd vssd vssi kamfe_blr
cdisc shout 0 50f

* shaper test signal, a current into the restorer's hold node
ihold_inject 0 vhold dc 0 ac {ac_hold}

.options method=gear reltol=1e-4

.control
* input levels of the two OTAs
op
let pzamp_tail_mv = v(xpzamp.xota.tail)*1000
let shaper_tail_mv = v(xshaper.xota.tail)*1000
let vhold_mv = v(vhold)*1000
print pzamp_tail_mv shaper_tail_mv vhold_mv

* pole-zero amplifier loop
alterparam ac_vr2=1
reset
ac dec 40 100 1g
let loop_pzamp = v(vg2)/(v(vr2)-v(vg2))
let gain_pzamp = mag(loop_pzamp)
let phase_pzamp = 180/pi*cph(loop_pzamp)
meas ac unity_pzamp when gain_pzamp=1 fall=1
meas ac phase_at_unity_pzamp find phase_pzamp when gain_pzamp=1 fall=1
meas ac low_gain_pzamp find gain_pzamp at=1k
let pm_pzamp_deg = 180+phase_at_unity_pzamp
let unity_pzamp_mhz = unity_pzamp/1e6
let loop_gain_pzamp_1khz_db = 20*log10(low_gain_pzamp)
print pm_pzamp_deg unity_pzamp_mhz loop_gain_pzamp_1khz_db

* shaper loop
alterparam ac_vr2=0
alterparam ac_hold=1
reset
ac dec 40 100 1g
let loop_shaper = v(xshaper.sum)/(v(vhold)-v(xshaper.sum))
let gain_shaper = mag(loop_shaper)
let phase_shaper = 180/pi*cph(loop_shaper)
meas ac unity_shaper when gain_shaper=1 fall=1
meas ac phase_at_unity_shaper find phase_shaper when gain_shaper=1 fall=1
let pm_shaper_deg = 180+phase_at_unity_shaper
let unity_shaper_mhz = unity_shaper/1e6
print pm_shaper_deg unity_shaper_mhz

let trim_code = code
print trim_code
.endc
.end
