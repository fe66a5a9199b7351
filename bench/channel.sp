* kamfe channel: the sequencer fires 4 strobes at one charge, one case a process
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215 level=0.195
.param release=60u
.csparam half={vdd/2}
.csparam release={release}

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

.include detector.inc
.include references.inc

* tester clock, reset and start
* The operating point sees settle low, because d_cosim drives its outputs only once the
* transient starts, so the fast modes switch on just after it. Reset is held for 60 us,
* about eight of the restorer's fast time constants, before the baseline counts; with
* 5 us the restorer was left 7 mV short at release. The clock stays stopped through reset
* and starts 0.5 us before the release.
vclock clock_far 0 pulse(0 {vdd} {release-450n} 5n 5n 45n 100n)
rclock clock_far clock 50
vreset reset_far 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0)
rreset reset_far reset 50
vstart start_far 0 pwl(0 0 {release+5u} 0 {release+5.005u} {vdd})
rstart start_far start 50
vinj_source vinj_far vssa {level}
rinj_source vinj_far vinj 1k
cinj_decouple vinj vssa 10p

* trim code into the sequencer
vcode2 code2_far 0 {vdd*floor(code/4)}
vcode1 code1_far 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_far 0 {vdd*(code-2*floor(code/2))}
rcode2 code2_far trim2_in 1k
rcode1 code1_far trim1_in 1k
rcode0 code0_far trim0_in 1k

* inputs to the sequencer
* One threshold, because a band between in_low and in_high gives an unknown on each
* edge, and the clock and the hit flop count 0 to x to 1 as two rising edges.
ainputs [clock reset start hit trim2_in trim1_in trim0_in]
+ [clock_d reset_d start_d hit_d trim2_in_d trim1_in_d trim0_in_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencer: count 4, period 100, width 50, window 1 to 95 cycles
asequencer [clock_d reset_d start_d hit_d trim2_in_d trim1_in_d trim0_in_d]
+ [strobe_d settle_d trim2_d trim1_d trim0_d hits7_d hits6_d hits5_d hits4_d hits3_d hits2_d hits1_d hits0_d done_d
+ extra7_d extra6_d extra5_d extra4_d extra3_d extra2_d extra1_d extra0_d]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/ivlng.so"
+ sim_args=["$ROOT/build/cosim/kamfe_sequencer_cosim.vvp"]
+ lib_args=["libvvp" "$ROOT/build/cosim/ivlng.vpi"]

* outputs of the sequencer, each through its own driver impedance
aoutputs [strobe_d settle_d trim2_d trim1_d trim0_d hits7_d hits6_d hits5_d hits4_d hits3_d hits2_d hits1_d hits0_d done_d
+ extra7_d extra6_d extra5_d extra4_d extra3_d extra2_d extra1_d extra0_d]
+ [strobe_near settle_near trim2_near trim1_near trim0_near hits7 hits6 hits5 hits4 hits3 hits2 hits1 hits0 sequence_done
+ extra7 extra6 extra5 extra4 extra3 extra2 extra1 extra0]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rstrobe strobe_near strobe 50
rsettle settle_near settle 1k
rtrim2 trim2_near trim2 1k
rtrim1 trim1_near trim1 1k
rtrim0 trim0_near trim0 1k

xchannel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdda vssa vddd vssd vssi kamfe_channel
* hit loads the sequencer's input pad
chit hit 0 20f

.options method=gear reltol=1e-4
.save v(strobe) v(shout) v(hit) v(settle) v(sequence_done)
+ v(hits7) v(hits6) v(hits5) v(hits4) v(hits3) v(hits2) v(hits1) v(hits0)
+ v(extra7) v(extra6) v(extra5) v(extra4) v(extra3) v(extra2) v(extra1) v(extra0)

* One transient only: the Icarus simulation runs once per ngspice process.
.control
let record = release + 70u
tran 5n $&record
let read_at = record - 10n
let started = release + 5u

* hits, extra hits and done at the end
foreach register hits extra
  let count = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v({$register}$bit) at=$&read_at
    if level > half
      let count = count + weight
    end
    let weight = weight / 2
  end
  echo "$register = $&count"
end
meas tran done_level find v(sequence_done) at=$&read_at
let done = 0
if done_level > half
  let done = 1
end
echo "done = $&done"
meas tran strobe_area integ v(strobe) from=$&started to=$&read_at
let strobes = floor(strobe_area / (half * 2 * 5u) + 0.5)
echo "strobes = $&strobes"

* each pulse: baseline before the strobe and peak above it
foreach pulse 1 2 3 4
  meas tran strobe_at when v(strobe)=$&half rise=$pulse
  let before = strobe_at - 1u
  let after = strobe_at + 3u
  meas tran base avg v(shout) from=$&before to=$&strobe_at
  meas tran top max v(shout) from=$&strobe_at to=$&after
  let base_mv = base * 1000
  let peak_mv = (top - base) * 1000
  echo "baseline_{$pulse}_mv = $&base_mv"
  echo "peak_{$pulse}_mv = $&peak_mv"
end

* latency of the first hit
meas tran first_strobe when v(strobe)=$&half rise=1
meas tran hit_level max v(hit) from=$&first_strobe to=$&read_at
if hit_level > half
  meas tran first_hit when v(hit)=$&half rise=1 from=$&first_strobe
  let latency_us = (first_hit - first_strobe) * 1e6
  echo "latency_us = $&latency_us"
end

* lowest shaper output after reset
meas tran shout_min min v(shout) from=$&started to=$&read_at
let shout_min_mv = shout_min * 1000
echo "shout_min_mv = $&shout_min_mv"
.endc
.end
