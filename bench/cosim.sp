* kamfe sequencer in d_cosim: strobes into the injector, discriminator hits counted
.include ../spice/kamfe_inject.spice
.include ../spice/kamfe_disc.spice
.param vinj_level=0.195 threshold=0.215

* sequencer settings
* Keep these equal to the wrapper's parameters (first_delay is the sequencer's default),
* because the stand-in pulses below are timed from them.
.param clock_period=100n clock_delay=50n first_delay=200 count=4 period=100 width=50
.param start_at=10u
.param first_strobe={clock_delay+clock_period*(ceil((start_at-clock_delay)/clock_period)+first_delay+1)}
.param period_time={period*clock_period} width_time={width*clock_period}
.param read_at={first_strobe+count*period_time+2u}

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

* tester clock, reset and start
vclock clock_far 0 pulse(0 {vdd} {clock_delay} 5n 5n {clock_period/2-5n} {clock_period})
rclock clock_far clock 50
vreset reset_far 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rreset reset_far reset 50
vstart start_far 0 pwl(0 0 {start_at} 0 {start_at+5n} {vdd})
rstart start_far start 50

* trim code 4 into the sequencer
vtrim2 trim2_far 0 {vdd}
vtrim1 trim1_far 0 0
vtrim0 trim0_far 0 0
rtrim2 trim2_far trim2 1k
rtrim1 trim1_far trim1 1k
rtrim0 trim0_far trim0 1k

* inputs to the sequencer
* One threshold, because a band between in_low and in_high gives an unknown on each
* edge, and the clock and the hit flop count 0 to x to 1 as two rising edges.
ainputs [clock reset start hit trim2 trim1 trim0] [clock_d reset_d start_d hit_d trim2_d trim1_d trim0_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

asequencer [clock_d reset_d start_d hit_d trim2_d trim1_d trim0_d]
+ [strobe_d settle_d trim2_out_d trim1_out_d trim0_out_d hits7_d hits6_d hits5_d hits4_d hits3_d hits2_d
+ hits1_d hits0_d done_d extra7_d extra6_d extra5_d extra4_d extra3_d extra2_d extra1_d extra0_d]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/ivlng.so"
+ sim_args=["$ROOT/build/cosim/kamfe_sequencer_cosim.vvp"]
+ lib_args=["libvvp" "$ROOT/build/cosim/ivlng.vpi"]

* outputs of the sequencer
aoutputs [strobe_d settle_d hits7_d hits6_d hits5_d hits4_d hits3_d hits2_d hits1_d hits0_d done_d
+ extra7_d extra6_d extra5_d extra4_d extra3_d extra2_d extra1_d extra0_d]
+ [strobe_near settle hits7 hits6 hits5 hits4 hits3 hits2 hits1 hits0 sequence_done
+ extra7 extra6 extra5 extra4 extra3 extra2 extra1 extra0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rstrobe strobe_near strobe 50

* injector on a held CSPA input
vinput in 0 0.2
vinj_source vinj_far 0 {vinj_level}
rinj_source vinj_far vinj 1k
cinj_decouple vinj 0 10p
xinj in vinj strobe vssa vddd vssd vssi kamfe_inject

* discriminator
ibias_source vdda ibias 5u
rbias_shunt vdda ibias 10meg
vth_source vth_far 0 {threshold}
rth_source vth_far vth 10k
cth_decouple vth 0 10p
xdisc shout vth hit ibias vdda vssa vddd vssd vssi kamfe_disc
chit hit 0 20f

* shaper output stand-in
* Steps through a passive CR-(RC)^2 with 0.5 us time constants, as in the discriminator's
* bench, each rising with a strobe and falling with it for the opposite pulse. The train
* gives 19.5 fC pulses, a second source adds a second pulse half a width into strobe 2,
* a third takes strobe 3 down to 6.5 fC, and a fourth puts a pulse one period before the
* first strobe, which must not count. So 3 of 4 strobes are hit, with 1 extra hit.
.param network_peak=0.261 peak_19p5=0.097 peak_6p5=0.032
vpulse_train pulse_double 0 pulse(0 {peak_19p5/network_peak} {first_strobe} 10n 10n {width_time} {period_time} {count})
vpulse_double pulse_miss pulse_double pulse(0 {peak_19p5/network_peak} {first_strobe+period_time+width_time/2} 10n 10n {width_time} 1)
vpulse_miss pulse_early pulse_miss pulse(0 {(peak_6p5-peak_19p5)/network_peak} {first_strobe+2*period_time} 10n 10n {width_time} 1)
vpulse_early pulse_far pulse_early pulse(0 {peak_19p5/network_peak} {first_strobe-period_time} 10n 10n {width_time} 1)
rpulse pulse_far pulse 50
vbaseline baseline_far 0 0.15
rbaseline baseline_far baseline 50
cdifferentiate pulse differentiated 1n
rdifferentiate differentiated baseline 500
rintegrate1 differentiated integrated 5k
cintegrate1 integrated 0 100p
rintegrate2 integrated shout 50k
cintegrate2 shout 0 10p

.options method=gear reltol=1e-4
.tran 5n {read_at+1u}
.save v(strobe) v(pulse) v(shout) v(hit) v(sequence_done) v(hits7) v(hits6) v(hits5) v(hits4) v(hits3) v(hits2)
+ v(hits1) v(hits0) v(extra7) v(extra6) v(extra5) v(extra4) v(extra3) v(extra2) v(extra1) v(extra0)

* strobes from their area
.meas tran strobe_area integ v(strobe) from=0 to={read_at}
.meas tran strobes param='floor(strobe_area/(vdd*width_time)+0.5)'

* lag of the first stand-in pulse behind its strobe
.meas tran strobe_rise when v(strobe)='vdd/2' rise=1
.meas tran pulse_rise when v(pulse)='peak_19p5/network_peak/2' rise=2
.meas tran pulse_lag_ns param='(pulse_rise-strobe_rise)*1e9'

* hit count from the output bits
.meas tran bit7 find v(hits7) at={read_at}
.meas tran bit6 find v(hits6) at={read_at}
.meas tran bit5 find v(hits5) at={read_at}
.meas tran bit4 find v(hits4) at={read_at}
.meas tran bit3 find v(hits3) at={read_at}
.meas tran bit2 find v(hits2) at={read_at}
.meas tran bit1 find v(hits1) at={read_at}
.meas tran bit0 find v(hits0) at={read_at}
.meas tran done_voltage find v(sequence_done) at={read_at}
.meas tran hits param='(bit7>vdd/2)*128+(bit6>vdd/2)*64+(bit5>vdd/2)*32+(bit4>vdd/2)*16+(bit3>vdd/2)*8+(bit2>vdd/2)*4+(bit1>vdd/2)*2+(bit0>vdd/2)'
.meas tran done param='done_voltage > vdd/2 ? 1 : 0'

* extra hits from the output bits
.meas tran extra_bit7 find v(extra7) at={read_at}
.meas tran extra_bit6 find v(extra6) at={read_at}
.meas tran extra_bit5 find v(extra5) at={read_at}
.meas tran extra_bit4 find v(extra4) at={read_at}
.meas tran extra_bit3 find v(extra3) at={read_at}
.meas tran extra_bit2 find v(extra2) at={read_at}
.meas tran extra_bit1 find v(extra1) at={read_at}
.meas tran extra_bit0 find v(extra0) at={read_at}
.meas tran extra_hits param='(extra_bit7>vdd/2)*128+(extra_bit6>vdd/2)*64+(extra_bit5>vdd/2)*32+(extra_bit4>vdd/2)*16+(extra_bit3>vdd/2)*8+(extra_bit2>vdd/2)*4+(extra_bit1>vdd/2)*2+(extra_bit0>vdd/2)'
.end
