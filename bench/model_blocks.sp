* kamfe model: gain, poles and swing of the two amplifiers, the discriminator and the injector, each block alone
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.param threshold=0.215 code=3
.csparam threshold={threshold}
.csparam supply={vdd}

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

* bias blocks, one for the real-pole amplifier's set and one for the shaper driven alone
iref_source vdda iref 10u
riref_shunt vdda iref 10meg
xbias iref vssd vr2 ibias_core ibias_pzamp ibias_shaper ibias_blr ibias_disc vdda vssa vssi kamfe_bias
iref_source_s vdda iref_s 10u
riref_shunt_s vdda iref_s 10meg
xbias_s iref_s vssd vr2_s ibias_core_s ibias_pzamp_s ibias_shaper_s ibias_blr_s ibias_disc_s vdda vssa vssi kamfe_bias
cw_vr2 vr2 vssa 5f
cw_vr2_s vr2_s vssa 5f

* the die's trim code, which sets the amplifiers' poles and no DC level
vtrim2 trim2_far 0 {vdd*floor(code/4)}
vtrim1 trim1_far 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_far 0 {vdd*(code-2*floor(code/2))}
rtrim2 trim2_far trim2 1k
rtrim1 trim1_far trim1 1k
rtrim0 trim0_far trim0 1k

* hold level of the shaper, set from VR2 before the sweeps
vhold_source vhold_far 0 0.395
rhold_source vhold_far vhold 10k
chold_decouple vhold 0 10n
vhold_source_s vhold_far_s 0 0.395
rhold_source_s vhold_far_s vhold_s 10k
chold_decouple_s vhold_s 0 10n

* real-pole amplifier, loaded by the shaper, with a current into vg2
* The 2 pF of the Cpz array return to out, held here at its rest level.
ipz 0 vg2_p 0 ac 1
xcpz vg2_p out_stand cap_cmim w=36.46u l=36.46u
vout_stand out_stand 0 0.35
xpzamp vg2_p pzout_p pzout_p vr2 trim2 trim1 trim0 ibias_pzamp vdda vssa vddd vssd vssi kamfe_pzamp
xshaper_p pzout_p loop_p loop_p shout_p vhold trim2 trim1 trim0 ibias_shaper vdda vssa vddd vssd vssi kamfe_shaper
cw_pzout_p pzout_p vssa 5f
cw_shout_p shout_p vssa 10f

* shaper driven from a source in place of pzout
vpz_source pz_far 0 dc 0.45 ac 1
rpz_source pz_far pzout_s 50
xshaper_s pzout_s loop_s loop_s shout_s vhold_s trim2 trim1 trim0 ibias_shaper_s vdda vssa vddd vssd vssi kamfe_shaper
cw_shout_s shout_s vssa 10f

* discriminator, its input from a source with 10 ns edges
vth_source vth_far 0 {threshold}
rth_source vth_far vth 10k
cth_decouple vth 0 10p
vdisc_source disc_far 0 dc {threshold} pwl(0 {threshold-15m} 1u {threshold-15m} 1.3u {threshold+15m})
rdisc_source disc_far disc_in 50
xdisc disc_in vth hit ibias_disc vdda vssa vddd vssd vssi kamfe_disc
chit hit 0 20f

* injector, its plate on vinj with the strobe low, into a held input
vinj_source vinj_far 0 dc 0.195 ac 1
rinj_source vinj_far vinj 1k
cinj_decouple vinj 0 10p
vstrobe strobe_far 0 0
rstrobe strobe_far strobe 50
vinput input_bias 0 0.2
vinj_meter input_bias in_inj 0
xinject in_inj vinj strobe vssa vddd vssd vssi kamfe_inject

.options method=gear reltol=1e-4

.control
* levels at rest
op
set rest = $curplot
let hold_level = (0.15 + 4.6 * v(vr2_s)) / 5.6
let vr2_level = v(vr2)
echo "vr2_v = $&vr2_level"
alter vhold_source dc = $&hold_level
alter vhold_source_s dc = $&hold_level
* The shaper's input rests at VR2, as pzout does in the channel: at a fixed 0.45 V the
* shaper alone sat 4.6 times the difference off its hold level and read a gain of 1.2.
let pz_level = v(vr2_s)
alter vpz_source dc = $&pz_level

* real-pole amplifier's transimpedance and the shaper's gain, on the chain's frequencies
* The injector's AC source drives only the injector, so the three responses stay apart.
ac dec 20 10 10meg
let pz_block = v(pzout_p)
let shaper_block = v(shout_s) / v(pzout_s)
wrdata model_ac_blocks.txt pz_block shaper_block
setplot $rest

* real-pole amplifier's swing, pzout against the current into vg2
dc ipz -2.5u 1.5u 5n
wrdata model_pzamp_sweep.txt v(pzout_p)

* shaper's swing, shout against pzout
let sweep_low = {$rest}.vr2_level - 0.35
let sweep_high = {$rest}.vr2_level + 0.15
dc vpz_source $&sweep_low $&sweep_high 1m
wrdata model_shaper_sweep.txt v(shout_s)

* discriminator's trip point
let sweep_low = threshold - 0.03
let sweep_high = threshold + 0.03
dc vdisc_source $&sweep_low $&sweep_high 0.1m
wrdata model_disc_sweep.txt v(hit) v(vth)

* injection capacitance at 100 kHz
ac lin 1 100k 100k
let cinj_ff = mag(i(vinj_meter) / (j(2 * pi * frequency) * v(vinj))) * 1e15
echo "cinj_ff = $&cinj_ff"

* discriminator's delay on a ramp of 0.1 V/us through the threshold
tran 1n 2u
let half = supply / 2
meas tran cross_at when v(disc_in)=v(vth) rise=1
meas tran hit_at when v(hit)=$&half rise=1
let disc_delay_ns = (hit_at - cross_at) * 1e9
echo "disc_delay_ns = $&disc_delay_ns"
.endc
.end
