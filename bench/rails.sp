* kamfe rails: shout's excursion after a step on one rail at a time, settle low, no charge
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.param tstep=20u window=20u
.param step_vdda=0 step_vssa=0 step_vddd=0 step_vssd=0 step_vssi=0
.csparam tstep={tstep}
.csparam window={window}

* rails, each stepped by its own parameter with a 10 ns edge
vsupply vdda 0 pwl(0 {vdd} {tstep} {vdd} {tstep+10n} {vdd+step_vdda})
vsupply_digital vddd 0 pwl(0 {vdd} {tstep} {vdd} {tstep+10n} {vdd+step_vddd})
vground vssa 0 pwl(0 0 {tstep} 0 {tstep+10n} {step_vssa})
vground_digital vssd 0 pwl(0 0 {tstep} 0 {tstep+10n} {step_vssd})
vground_input vssi 0 pwl(0 0 {tstep} 0 {tstep+10n} {step_vssi})

.include detector.inc
.include references.inc
.include idle.inc

xchannel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdda vssa vddd vssd vssi kamfe_channel
* hit loads the sequencer's input pad
chit hit 0 20f

* operating-point guesses of bench/channel.inc, and of the restorer's division stacks
* The restorer's guesses are needed here alone: at slow with settle low every stepping method
* failed without them, while in bench/channel.inc they sent the gain deck's slow run dead.
.nodeset v(in)=0.3 v(xchannel.out)=0.3 v(xchannel.vg2)=0.45 v(xchannel.pzout)=0.45
.nodeset v(shout)=0.15 v(xchannel.vhold)=0.4
.nodeset v(xchannel.xcore.high)=0.65 v(xchannel.xcore.replica)=0.35 v(xchannel.xcore.vgf)=0.55
.nodeset v(xchannel.xcore.fold)=0.83 v(xchannel.xcore.cascode_n)=0.5 v(xchannel.xcore.drain)=0.15
.nodeset v(xchannel.xcore.sink)=0.135 v(xchannel.xcore.servo_hold)=0.22 v(xchannel.xcore.servo_tail)=0.69
.nodeset v(xchannel.xcore.replica_fold)=0.79 v(xchannel.xcore.replica_drain)=0.15
.nodeset v(xchannel.xcore.cascode_n_raw)=0.5
.nodeset v(xchannel.xblr.divide_down)=0.22 v(xchannel.xblr.fast_down1)=0.01 v(xchannel.xblr.fast_down2)=0.02
.nodeset v(xchannel.xblr.fast_down3)=0.04

.options method=gear reltol=1e-4
.save v(shout)

* Each step runs from the same operating point. A case whose baseline is under 50 mV,
* moves by more than 0.5 mV in the 10 us before its step, or ends under 50 mV prints no
* figure, and the bench exits with an error.
.control
let dead = 0
let before = tstep - 10u
let after = tstep + window
let tail_from = after - 2u
let record = after
let case = 0
foreach rail vdda vssa vddd vssd vssi
  alterparam step_vdda = 0
  alterparam step_vssa = 0
  alterparam step_vddd = 0
  alterparam step_vssd = 0
  alterparam step_vssi = 0
  if case = 0
    alterparam step_vdda = 1e-3
  end
  if case = 1
    alterparam step_vssa = 1e-3
  end
  if case = 2
    alterparam step_vddd = 10e-3
  end
  if case = 3
    alterparam step_vssd = 10e-3
  end
  if case = 4
    alterparam step_vssi = 1e-3
  end
  let case = case + 1
  reset
  op
  tran 5n $&record 0 20n
  meas tran base_{$rail} avg v(shout) from=$&before to=$&tstep
  meas tran drift_{$rail} pp v(shout) from=$&before to=$&tstep
  meas tran top_{$rail} max v(shout) from=$&tstep to=$&after
  meas tran bottom_{$rail} min v(shout) from=$&tstep to=$&after
  meas tran end_{$rail} avg v(shout) from=$&tail_from to=$&after
  let base = base_{$rail}
  let excursion_mv = max(top_{$rail} - base, base - bottom_{$rail}) * 1e3
  let base_mv = base * 1e3
  let drift_mv = drift_{$rail} * 1e3
  let end_mv = end_{$rail} * 1e3
  echo "rails: $rail step from a baseline of $&base_mv mV (drift $&drift_mv mV), ends at $&end_mv mV"
  if base_mv < 50 | drift_mv > 0.5 | end_mv < 50
    echo "rails: $rail step meets a dead or unsettled shout; no figure"
    let dead = dead + 1
  else
    echo "{$rail}_step_mv = $&excursion_mv"
  end
  destroy all
end
if dead > 0
  quit 1
end
.endc
.end
