* kamfe model: shaper peaks of the channel at 13, 33 and 66 fC, 5 pF, at the die's trim code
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
.save v(shout)
.csparam tstep={tstep}

* A plain op ahead of each transient: at slow on the extracted core the transient's own
* operating point failed every stepping method and fell into the dead state, while op
* converges and hands the transient its solution as the first guess.
.control
let before = tstep - 2u
let after = tstep + 5u
let record_end = tstep + 6u
foreach charge 13 33 66
  alterparam charge = {$charge}f
  reset
  op
  tran 5n $&record_end
  meas tran base avg v(shout) from=$&before to=$&tstep
  meas tran top max v(shout) from=$&tstep to=$&after
  meas tran top_at max_at v(shout) from=$&tstep to=$&after
  let peak_mv = (top - base) * 1e3
  let peak_time_us = (top_at - tstep - 5n) * 1e6
  let base_mv = base * 1e3
  echo "peak_{$charge}fc_mv = $&peak_mv"
  echo "peak_time_{$charge}fc_us = $&peak_time_us"
  echo "baseline_{$charge}fc_mv = $&base_mv"
  destroy all
end
.endc
.end
