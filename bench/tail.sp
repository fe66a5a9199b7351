* kamfe tail: excursion from the baseline from 6 us to 300 us after the peak, 13 and 66 fC
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.param charge=13f tstep=20u only_13fc=0
.csparam tstep={tstep}
.csparam only_13fc={only_13fc}

.include channel.inc

.include charge.inc
.include trim_search.inc

.options method=gear reltol=1e-4
.save v(shout)

* Each charge runs with 5 nA drawn from the input (direction 1) and then
* sourced into it (direction 2), and the worse of the two is reported.
* The tail is read against a run of the same direction with no charge, because ngspice's
* operating point can leave the servo 0.2 to 0.3 mV from its balance, and the restorer then
* moves the baseline by about 1 mV over the record. A tighter abstol finds the dead state.
* A largest step of 100 ns: the default, the print step of 10 ns, made each run four times
* longer and moved no figure by more than 0.003 % of the peak.
* The mismatch row reads the 13 fC tail alone, so its samples skip 66 fC.
* A plain op ahead of each transient: at slow on the extracted core the transient's own
* operating point failed every stepping method and fell into the dead state, while op
* converges and hands the transient its solution as the first guess.
.control
set charges = ( 13f 66f )
if only_13fc = 1
  set charges = ( 13f )
end
let worst = vector(2) * 0
let worst_at = vector(2) * 0
let drift = vector(2) * 0
let before = tstep - 2u
let after = tstep + 5u
foreach direction 1 2
  alterparam drawn = 5n
  alterparam sourced = 1e-21
  if $direction = 2
    alterparam drawn = 1e-21
    alterparam sourced = 5n
  end
  alterparam charge = 1e-21
  reset
  op
  tran 10n 330u 0 100n
  linearize v(shout)
  set reference = $curplot
  let record_end = tstep + 301u
  meas tran reference_start find v(shout) at=$&tstep
  meas tran reference_end find v(shout) at=$&record_end
  let moved = abs(reference_end - reference_start) * 1000
  if moved > drift[0]
    let drift[0] = moved
  end
  setplot const
  let index = 0
  foreach charge $charges
    alterparam charge = $charge
    reset
    op
    tran 10n 330u 0 100n
    linearize v(shout)
    let response = v(shout) - {$reference}.v(shout)
    meas tran base avg response from=$&before to=$&tstep
    meas tran peak max response from=$&tstep to=$&after
    meas tran peak_at max_at response from=$&tstep to=$&after
    let from = peak_at + 6u
    let to = peak_at + 300u
    meas tran high max response from=$&from to=$&to
    meas tran high_at max_at response from=$&from to=$&to
    meas tran low min response from=$&from to=$&to
    meas tran low_at min_at response from=$&from to=$&to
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
    setplot const
    let index = index + 1
  end
  destroy all
end
let tail_13 = worst[0]
let tail_66 = worst[1]
let at_13 = worst_at[0]
let at_66 = worst_at[1]
let baseline_drift = drift[0]
echo "tail_13fc_pct = $&tail_13"
echo "tail_13fc_worst_after_peak_us = $&at_13"
if only_13fc = 0
  echo "tail_66fc_pct = $&tail_66"
  echo "tail_66fc_worst_after_peak_us = $&at_66"
end
echo "reference_drift_mv = $&baseline_drift"
.endc
.end
