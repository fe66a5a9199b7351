* kamfe start-up: supply ramp with the sequencer in reset, release at 0.5 ms, 8 ms record
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.param ramp=1u release={ramp+500u} record=8m
.csparam half={vdd/2}
.csparam ramp={ramp}
.csparam release={release}
.csparam record={record}

* supply, 10 us ramp from zero through 1 Ohm, 1 us after the operating point
vsupply vdd_far 0 pwl(0 0 {ramp} 0 {ramp+10u} {vdd})
rsupply vdd_far vdda 1
vsupply_digital vddd_far 0 pwl(0 0 {ramp} 0 {ramp+10u} {vdd})
rsupply_digital vddd_far vddd 1
vground vssa 0 0
vground_digital vssd 0 0
vground_input vssi 0 0

.include detector.inc
.include references.inc

* tester clock, reset and start
* Reset is held from the start with the clock stopped, so settle and trim come from reset
* alone. The clock runs for 15 cycles from 5 cycles before the release, because settle falls
* on the first edge after it and the idle sequencer needs no more; a clock left running to
* the end of the record would cost about an hour.
vclock clock_far 0 pulse(0 {vdd} {release-450n} 5n 5n 45n 100n 15)
rclock clock_far clock 50
vreset reset_far 0 pwl(0 {vdd} {release} {vdd} {release+10n} 0)
rreset reset_far reset 50
vstart start_far 0 0
rstart start_far start 50

* trim code into the sequencer
vcode2 code2_far 0 {vdd*floor(code/4)}
vcode1 code1_far 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_far 0 {vdd*(code-2*floor(code/2))}
rcode2 code2_far trim2_in 1k
rcode1 code1_far trim1_in 1k
rcode0 code0_far trim0_in 1k

* inputs to the sequencer
ainputs [clock reset start hit trim2_in trim1_in trim0_in]
+ [clock_d reset_d start_d hit_d trim2_in_d trim1_in_d trim0_in_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencer
asequencer [clock_d reset_d start_d hit_d trim2_in_d trim1_in_d trim0_in_d]
+ [strobe_d settle_d trim2_d trim1_d trim0_d hits7_d hits6_d hits5_d hits4_d hits3_d hits2_d hits1_d hits0_d done_d
+ extra7_d extra6_d extra5_d extra4_d extra3_d extra2_d extra1_d extra0_d]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/ivlng.so"
+ sim_args=["$ROOT/build/cosim/kamfe_sequencer_cosim.vvp"]
+ lib_args=["libvvp" "$ROOT/build/cosim/ivlng.vpi"]

* outputs of the sequencer, each through its own driver impedance
* The sequencer's output drivers sit on the channel's digital supply, so each output passes
* two inverters on vddd and follows the ramp, where a bridge alone would hold 1.2 V on the gates.
aoutputs [strobe_d settle_d trim2_d trim1_d trim0_d]
+ [strobe_logic settle_logic trim2_logic trim1_logic trim0_logic]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
xdrive_strobe strobe_logic strobe_near vddd vssd vssi output_driver
xdrive_settle settle_logic settle_near vddd vssd vssi output_driver
xdrive_trim2 trim2_logic trim2_near vddd vssd vssi output_driver
xdrive_trim1 trim1_logic trim1_near vddd vssd vssi output_driver
xdrive_trim0 trim0_logic trim0_near vddd vssd vssi output_driver
rstrobe strobe_near strobe 50
rsettle settle_near settle 1k
rtrim2 trim2_near trim2 1k
rtrim1 trim1_near trim1 1k
rtrim0 trim0_near trim0 1k

.subckt output_driver a y vddd vssd vssi
xn1 a_n a vssd vssi sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 a_n a vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 y a_n vssd vssi sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 y a_n vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_a_n a_n vssd 1f
.ends output_driver

xchannel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdda vssa vddd vssd vssi kamfe_channel
* hit loads the sequencer's input pad
chit hit 0 20f

.options method=gear reltol=1e-4
.save v(shout) v(settle) v(xchannel.vhold) v(xchannel.vr2)

* One transient only: the Icarus simulation runs once per ngspice process.
.control
* The 5 us cap keeps the samples that the settling figures read within 5 us of each other.
* The first step must end before the bridges' 1 ns delay: with a 1 us step the sequencer's
* reset outputs were posted at a time already passed ("impossible delay").
tran 10n $&record 0 5u

* final values from the last sample of the record
let last = length(time) - 1
let shout_final = v(shout)[last]
let vr2_final = v(xchannel.vr2)[last]
let vhold_final = v(xchannel.vhold)[last]

* settling: the last sample outside 5 mV of the final value, for shout and VR2
let shout_out = abs(v(shout) - shout_final) gt 5e-3
let vr2_out = abs(v(xchannel.vr2) - vr2_final) gt 5e-3
let shout_settle_ms = (vecmax(time * shout_out) - ramp) * 1e3
let vr2_settle_ms = (vecmax(time * vr2_out) - ramp) * 1e3
let settle_ms = shout_settle_ms
if vr2_settle_ms > settle_ms
  let settle_ms = vr2_settle_ms
end

* A baseline still moving at the end has a wrong final value, and the band above would pass
* it, so a drift of more than 1 mV over the last millisecond counts as not settled.
let before_end = record - 1e-3
meas tran shout_before_end find v(shout) at=$&before_end
let drift_mv = abs(shout_final - shout_before_end) * 1e3
if drift_mv > 1
  let settle_ms = record * 1e3
end

* baseline from 20 us after the release, with settle low
* The figure is the largest error from that moment to the end of the record, because a
* front end still settling upstream can leave shout right at the moment and drift later.
let read_at = release + 20e-6
meas tran shout_read find v(shout) at=$&read_at
meas tran settle_read find v(settle) at=$&read_at
meas tran vhold_release find v(xchannel.vhold) at=$&release
meas tran settle_fall when v(settle)=$&half fall=1
let after_read = time ge read_at
let baseline_error_mv = vecmax(abs(v(shout) - shout_final) * after_read) * 1e3
let baseline_error_read_mv = abs(shout_read - shout_final) * 1e3
if settle_read > half
  let baseline_error_mv = 1000
end
let settle_delay_us = (settle_fall - release) * 1e6
let shout_final_mv = shout_final * 1e3
let vhold_final_mv = vhold_final * 1e3
let vhold_error_mv = (vhold_release - vhold_final) * 1e3
let vr2_final_mv = vr2_final * 1e3
print settle_ms shout_settle_ms vr2_settle_ms drift_mv
print baseline_error_mv baseline_error_read_mv settle_delay_us shout_final_mv vhold_final_mv vhold_error_mv vr2_final_mv
.endc
.end
