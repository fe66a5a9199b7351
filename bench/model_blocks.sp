* kamfe model: swing of the two amplifiers, the discriminator and the injector, each block alone
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.param threshold=0.215
.csparam threshold={threshold}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* bias blocks, one for the real-pole amplifier's set and one for the shaper driven alone
iref_source vdd iref 10u
riref_shunt vdd iref 10meg
xbias iref vss vr2 ibias_core ibias_pzamp ibias_shaper ibias_blr ibias_disc vdd vss kamfe_bias
iref_source_s vdd iref_s 10u
riref_shunt_s vdd iref_s 10meg
xbias_s iref_s vss vr2_s ibias_core_s ibias_pzamp_s ibias_shaper_s ibias_blr_s ibias_disc_s vdd vss kamfe_bias
cw_vr2 vr2 vss 5f
cw_vr2_s vr2_s vss 5f

* trim code 3, which no DC level depends on
vtrim_high trim_high_far 0 {vdd}
rtrim_high trim_high_far trim_high 1k
vtrim_low trim_low_far 0 0
rtrim_low trim_low_far trim_low 1k

* hold level of the shaper, set from VR2 before the sweeps
vhold_source vhold_far 0 0.395
rhold_source vhold_far vhold 10k
chold_decouple vhold 0 10n
vhold_source_s vhold_far_s 0 0.395
rhold_source_s vhold_far_s vhold_s 10k
chold_decouple_s vhold_s 0 10n

* real-pole amplifier, loaded by the shaper, with a current into vg2
ipz 0 vg2_p 0
xpzamp vg2_p pzout_p pzout_p vr2 trim_low trim_high trim_high ibias_pzamp vdd vss kamfe_pzamp
xshaper_p pzout_p loop_p loop_p shout_p vhold trim_low trim_high trim_high ibias_shaper vdd vss kamfe_shaper
cw_pzout_p pzout_p vss 5f
cw_shout_p shout_p vss 10f

* shaper driven from a source in place of pzout
vpz_source pz_far 0 0.45
rpz_source pz_far pzout_s 50
xshaper_s pzout_s loop_s loop_s shout_s vhold_s trim_low trim_high trim_high ibias_shaper_s vdd vss kamfe_shaper
cw_shout_s shout_s vss 10f

* discriminator, its input from a source with 10 ns edges
vth_source vth_far 0 {threshold}
rth_source vth_far vth 10k
cth_decouple vth 0 10p
vdisc_source disc_far 0 dc {threshold} pwl(0 {threshold-15m} 1u {threshold-15m} 1.3u {threshold+15m})
rdisc_source disc_far disc_in 50
xdisc disc_in vth hit ibias_disc vdd vss kamfe_disc
chit hit 0 20f

* injector, its plate on vinj with the strobe low, into a held input
vinj_source vinj_far 0 dc 0.195 ac 1
rinj_source vinj_far vinj 1k
cinj_decouple vinj 0 10p
vstrobe strobe_far 0 0
rstrobe strobe_far strobe 50
vinput input_bias 0 0.2
vinj_meter input_bias in_inj 0
xinject in_inj vinj strobe vdd vss kamfe_inject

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
