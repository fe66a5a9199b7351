* kamfe tail: excursion from the baseline from 6 us to 300 us after the peak, 13 and 66 fC
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.param charge=13f tstep=20u
.csparam tstep={tstep}

.include channel.inc

.include charge.inc
.include trim_search.inc

.options method=gear reltol=1e-4
.save v(shout)

* Each charge runs with 5 nA drawn from the input (direction 1) and then
* sourced into it (direction 2), and the worse of the two is reported.
.control
let worst = vector(2) * 0
let worst_at = vector(2) * 0
let before = tstep - 2u
let after = tstep + 5u
let index = 0
foreach charge 13f 66f
  foreach direction 1 2
    alterparam drawn = 5n
    alterparam sourced = 1e-21
    if $direction = 2
      alterparam drawn = 1e-21
      alterparam sourced = 5n
    end
    alterparam charge = $charge
    reset
    tran 10n 330u
    meas tran base avg v(shout) from=$&before to=$&tstep
    meas tran peak max v(shout) from=$&tstep to=$&after
    meas tran peak_at max_at v(shout) from=$&tstep to=$&after
    let from = peak_at + 6u
    let to = peak_at + 300u
    meas tran high max v(shout) from=$&from to=$&to
    meas tran high_at max_at v(shout) from=$&from to=$&to
    meas tran low min v(shout) from=$&from to=$&to
    meas tran low_at min_at v(shout) from=$&from to=$&to
    let amplitude = peak - base
    let above = (high - base) / amplitude * 100
    let below = (base - low) / amplitude * 100
    let excursion = above
    let excursion_at = high_at
    if below > above
      let excursion = below
      let excursion_at = low_at
    end
    echo "tail_{$charge}_{$direction}_pct = $&excursion"
    if excursion > worst[index]
      let worst[index] = excursion
      let worst_at[index] = (excursion_at - peak_at) * 1e6
    end
    destroy all
  end
  let index = index + 1
end
let tail_13 = worst[0]
let tail_66 = worst[1]
let at_13 = worst_at[0]
let at_66 = worst_at[1]
echo "tail_13fc_pct = $&tail_13"
echo "tail_13fc_worst_after_peak_us = $&at_13"
echo "tail_66fc_pct = $&tail_66"
echo "tail_66fc_worst_after_peak_us = $&at_66"
.endc
.end
