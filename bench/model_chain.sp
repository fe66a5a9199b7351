* kamfe model: gain and poles of the chain, offsets and noise, whole channel at the die's trim code
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
* The operating point is the settled baseline, with settle low from the start, so the
* charge comes 5 us into each record, which keeps the search's and the peaks' runs short.
.param charge=13f tstep=5u

.include channel.inc

.include charge.inc
.include trim_search.inc

.options method=gear reltol=1e-4
.csparam tstep={tstep}
.csparam supply={vdd}

.control
* offsets at rest
op
let baseline_offset_mv = (v(shout) - v(vblr)) * 1e3
let vr2_v = v(xchannel.vr2)
let pzout_offset_mv = (v(xchannel.pzout) - v(xchannel.vr2)) * 1e3
echo "baseline_offset_mv = $&baseline_offset_mv"
echo "vr2_v = $&vr2_v"
echo "pzout_offset_mv = $&pzout_offset_mv"
destroy all

* chain from the charge on the input, restorer in its normal mode
* The charge is the bench capacitor's, read across it, so the 50 Ohm source drops out.
ac dec 20 10 10meg
let charge_in = (v(charge_plate) - v(in)) * 100e-15
let current_in = charge_in * j(2 * pi * frequency)
let out_response = v(xchannel.out) / charge_in
let pz_response = v(xchannel.pzout) / current_in
let shaper_response = v(shout) / v(xchannel.pzout)
wrdata model_ac_normal.txt out_response pz_response shaper_response
destroy all

* restorer in its fast mode
alter vsettle dc = $&supply
ac dec 20 10 10meg
let shaper_response = v(shout) / v(xchannel.pzout)
wrdata model_ac_fast.txt shaper_response
destroy all
alter vsettle dc = 0

* rms noise at shout from 1 Hz to 10 GHz, as the noise bench integrates it, 5 nA drawn
* from the input and then sourced into it
set sqrnoise
let noise_worst = 0
foreach direction 1 2
  alterparam drawn = 5n
  alterparam sourced = 1e-21
  if $direction = 2
    alterparam drawn = 1e-21
    alterparam sourced = 5n
  end
  reset
  noise v(shout) vcharge dec 20 1 10g 1
  let noise_mv = sqrt(onoise_total) * 1e3
  echo "noise_{$direction}_mv = $&noise_mv"
  if noise_mv > noise_worst
    let noise_worst = noise_mv
  end
  destroy all
end
let noise_mv = noise_worst
echo "noise_mv = $&noise_mv"
.endc
.end
