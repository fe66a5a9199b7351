* kamfe baseline restorer: transconductance, output range, offset, mode change and loop margin
.include ../spice/kamfe_ota.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_blr.spice
.param vblr_level=0.15
.param vhold_level=0.395
.param release=300u

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

* restorer under test, on its own supply
vsupply_blr vdd_blr 0 {vdd}

* bias stand-ins, 1 uA and 5 uA at the diodes' 0.3 V with 10 MOhm of output resistance
iblr vdda ibias_blr 0.91u
rblr vdda ibias_blr 10meg
iloop vdda ibias_loop 0.91u
rloop vdda ibias_loop 10meg
ishaper vdda ibias_shaper 4.93u
rshaper vdda ibias_shaper 10meg

* references through their source impedances
vblr_source vblr_far 0 {vblr_level}
rblr_source vblr_far vblr 10k
cblr_decouple vblr 0 10n

* settle from the sequencer, high until release
vsettle settle_far 0 pwl(0 {vdd} {release} {vdd} {release+10n} 0)
rsettle settle_far settle 1k

* shaper output stand-in
vshout shout_far 0 {vblr_level}
rshout shout_far shout 1k

* vhold held at its operating level, so the output current can be read
* The stand-in for the shaper's input (one gate of its NMOS pair) is cshaper_in.
vhold_source vhold_far 0 {vhold_level} ac 0
vhold_meter vhold_far vhold 0
cshaper_in vhold 0 0.1p

xblr shout vblr vhold settle ibias_blr vdd_blr vssa vddd vssd vssi kamfe_blr

* restorer in its loop with the shaper, for the phase margin and the release
* The loop is opened between the hold node and the shaper's reference input.
vsettle_loop settle_loop_far 0 dc {vdd} pwl(0 {vdd} {release} {vdd} {release+10n} 0)
rsettle_loop settle_loop_far settle_loop 1k

* pole-zero amplifier output stand-in at VR2
vpzout pzout_far 0 0.45
rpzout pzout_far pzout 1k

* trim code 3 from the sequencer
vtrim_high trim_high_far 0 {vdd}
rtrim1 trim_high_far trim1 1k
rtrim0 trim_high_far trim0 1k
rtrim2 vssa trim2 1k

* loop break, voltage and current injection
vbreak hold_in hold_loop dc 0 ac 0
ibreak 0 hold_loop dc 0 ac 0

xshaper pzout shaper_loop shaper_loop shout_loop hold_in trim2 trim1 trim0 ibias_shaper vdda vssa vddd vssd vssi kamfe_shaper
xblr_loop shout_loop vblr hold_loop settle_loop ibias_loop vdda vssa vddd vssd vssi kamfe_blr

* discriminator input stand-in
cdisc shout_loop 0 50f

.ic v(hold_loop)=0
* The restorer and shaper loop needs more Newton steps than the default at each sweep point.
.options method=gear reltol=1e-4 itl1=500 itl2=500
.save v(vdda) v(shout) v(vhold) v(vblr) i(vhold_meter) i(vsupply_blr) v(shout_loop) v(hold_loop) v(hold_in) i(vbreak)

.control
set units=degrees

* transfer in normal mode
alter vsettle dc=0
dc vshout 0 0.85 5m
let iout = -i(vhold_meter)
meas dc offset_zero when iout=0
meas dc i_source_normal max iout
meas dc i_sink_normal min iout
set source_normal = $&i_source_normal
set sink_normal = $&i_sink_normal
meas dc i_step_below find iout at=0.145
meas dc i_step_above find iout at=0.155
meas dc vblr_node find v(vblr) at=0.15
meas dc supply_normal find i(vsupply_blr) at=0.15
let gm_normal = (i_step_below - i_step_above)/10m
let offset_mv = (offset_zero - vblr_node)*1000
set vblr_node = $&vblr_node
set offset_zero = $&offset_zero
set gm_normal = $&gm_normal
set offset_normal = $&offset_mv
meas dc supply_level find v(vdda) at=0.15
set supply = $&supply_level
set supply_normal = $&supply_normal

* transfer in fast mode
alter vsettle dc=$supply
dc vshout 0 0.85 5m
let iout = -i(vhold_meter)
meas dc fast_zero when iout=0
meas dc i_source_fast max iout
meas dc i_sink_fast min iout
set source_fast = $&i_source_fast
set sink_fast = $&i_sink_fast
meas dc fast_step_below find iout at=0.145
meas dc fast_step_above find iout at=0.155
let gm_fast = (fast_step_below - fast_step_above)/10m
meas dc supply_fast find i(vsupply_blr) at=0.15
let fast_offset_mv = (fast_zero - $vblr_node)*1000
set gm_fast = $&gm_fast
set offset_fast = $&fast_offset_mv
set supply_fast = $&supply_fast

* loop gain by double injection, fast mode then normal mode
* The first run also takes the hold capacitance from the admittance of the held vhold.
alter vbreak ac=1
alter vhold_source ac=1
ac dec 20 1 10meg
let tv = -v(hold_loop)/v(hold_in)
set voltage_plot = $curplot
let admittance = imag(i(vhold_meter))/(2*pi*frequency)
meas ac chold find admittance at=100k
set chold = $&chold
alter vhold_source ac=0
alter vbreak ac=0
alter ibreak ac=1
ac dec 20 1 10meg
let tv = {$voltage_plot}.tv
let iy = -i(vbreak)
let ti = (1 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 + cph(loop)
meas ac crossover_fast when loop_db=0
meas ac pm_fast find loop_phase when loop_db=0
set pm_fast = $&pm_fast
set crossover_fast = $&crossover_fast
alter ibreak ac=0
alter vsettle_loop dc=0
alter vbreak ac=1
ac dec 20 1 10meg
let tv = -v(hold_loop)/v(hold_in)
set voltage_plot = $curplot
alter vbreak ac=0
alter ibreak ac=1
ac dec 20 1 10meg
let tv = {$voltage_plot}.tv
let iy = -i(vbreak)
let ti = (1 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 + cph(loop)
meas ac crossover_normal when loop_db=0
meas ac pm_normal find loop_phase when loop_db=0
set pm_normal = $&pm_normal
set crossover_normal = $&crossover_normal
alter ibreak ac=0
alter vsettle_loop dc=$supply

* mode change with shout at the normal-mode balance, and the loop from an empty hold node
alter vsettle dc=$supply
alter vshout dc=$offset_zero
tran 50n 600u 0 100n
let iout = -i(vhold_meter)
meas tran i_after avg iout from=550u to=600u
meas tran q_release integ iout from=299.9u to=600u
let release_charge_fc = (q_release - i_after*300.1u)*1e15
meas tran baseline_fast avg v(shout_loop) from=280u to=299.9u
meas tran baseline_release find v(shout_loop) at=320u
meas tran baseline_late find v(shout_loop) at=600u
meas tran settle_time when v(shout_loop)=0.145 rise=1
let release_error_mv = (baseline_release - baseline_fast)*1000
let release_baseline_mv = (baseline_release - $vblr_node)*1000

* figures
let chold_pf = $chold*1e12
let tau_normal_us = $chold/(5.6*$gm_normal)*1e6
let tau_fast_us = $chold/(5.6*$gm_fast)*1e6
let supply_normal_ua = -$supply_normal*1e6
let supply_fast_ua = -$supply_fast*1e6
let gm_normal_ns = $gm_normal*1e9
let gm_fast_ns = $gm_fast*1e9
let fast_ratio = $gm_fast/$gm_normal
let source_normal_na = $source_normal*1e9
let sink_normal_na = -$sink_normal*1e9
let source_fast_na = $source_fast*1e9
let sink_fast_na = -$sink_fast*1e9
let offset_mv = $offset_normal
let fast_offset_mv = $offset_fast
let crossover_normal_hz = $crossover_normal
let pm_normal_deg = $pm_normal
let crossover_fast_khz = $crossover_fast/1k
let pm_fast_deg = $pm_fast
let fast_settle_us = settle_time*1e6
print chold_pf gm_normal_ns gm_fast_ns fast_ratio tau_normal_us tau_fast_us
print source_normal_na sink_normal_na source_fast_na sink_fast_na
print offset_mv fast_offset_mv release_charge_fc release_error_mv release_baseline_mv fast_settle_us
print crossover_normal_hz pm_normal_deg crossover_fast_khz pm_fast_deg
print supply_normal_ua supply_fast_ua
.endc
.end
