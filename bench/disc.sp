* kamfe discriminator: delay, firing at 19.5 and 6.5 fC, input offset
.include ../spice/kamfe_disc.spice
.param threshold=0.215

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

* bias current into the block
ibias_source vdda ibias 5u
rbias_shunt vdda ibias 10meg

* threshold through its source impedance
vth_source vth_far 0 {threshold}
rth_source vth_far vth 10k
cth_decouple vth 0 10p

* shaper output stand-in
* Steps through a passive CR-(RC)^2 with 0.5 us time constants give 1 us peaking, and
* each falling step gives the opposite pulse that the injector's falling edge makes 5 us
* later. Each stage has ten times the impedance of the one before, which leaves 0.261 V
* of peak per volt of step, and the last stage's 10 pF takes the discriminator's gate
* without a visible change. The slow ramp on the baseline crosses the threshold both ways.
.param network_peak=0.261 peak_19p5=0.097 peak_6p5=0.032
vpulse_19p5 pulse_mid 0 pulse(0 {peak_19p5/network_peak} 5u 10n 10n 5u 1)
vpulse_6p5 pulse_far pulse_mid pulse(0 {peak_6p5/network_peak} 25u 10n 10n 5u 1)
rpulse pulse_far pulse 50
vbaseline baseline_far 0 pwl(0 0.15 45u 0.15 105u 0.28 165u 0.15)
rbaseline baseline_far baseline 50
cdifferentiate pulse differentiated 1n
rdifferentiate differentiated baseline 500
rintegrate1 differentiated integrated 5k
cintegrate1 integrated 0 100p
rintegrate2 integrated shout 50k
cintegrate2 shout 0 10p

xdisc shout vth hit ibias vdda vssa vddd vssd vssi kamfe_disc

* next stage stand-in
chit hit 0 20f

.options method=gear reltol=1e-4
.tran 5n 170u
.save v(shout) v(vth) v(hit) i(vsupply) i(vsupply_digital)

* delay on the 19.5 fC pulse
.meas tran cross_time when v(shout)=v(vth) rise=1
.meas tran hit_time when v(hit)='vdd/2' rise=1
.meas tran delay_ns param='(hit_time-cross_time)*1e9'

* pulse peaks above the baseline
.meas tran shout_top_19p5 max v(shout) from=5u to=10u
.meas tran shout_top_6p5 max v(shout) from=25u to=30u
.meas tran peak_19p5_mv param='(shout_top_19p5-0.15)*1e3'
.meas tran peak_6p5_mv param='(shout_top_6p5-0.15)*1e3'

* hits on each pulse
.meas tran hit_max_19p5 max v(hit) from=5u to=24u
.meas tran hit_max_6p5 max v(hit) from=25u to=44u
.meas tran fires_19p5 param='hit_max_19p5 > vdd/2 ? 1 : 0'
.meas tran fires_6p5 param='hit_max_6p5 > vdd/2 ? 1 : 0'

* trip points on the ramp
.meas tran shout_rise find v(shout) when v(hit)='vdd/2' rise=1 from=45u
.meas tran vth_rise find v(vth) when v(hit)='vdd/2' rise=1 from=45u
.meas tran shout_fall find v(shout) when v(hit)='vdd/2' fall=1 from=105u
.meas tran vth_fall find v(vth) when v(hit)='vdd/2' fall=1 from=105u
.meas tran offset_mv param='(shout_rise-vth_rise)*1e3'
.meas tran hysteresis_mv param='(shout_rise-vth_rise-shout_fall+vth_fall)*1e3'

* supply current
.meas tran supply_ua avg i(vsupply) from=2u to=4u
.meas tran supply_digital_ua avg i(vsupply_digital) from=2u to=4u
.meas tran current_ua param='-(supply_ua+supply_digital_ua)*1e6'
.end
