* kamfe leakage: baseline shift with 5 nA each way against none
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=1e-21 sourced=1e-21 code=3 threshold=0.215

.include channel.inc

.options method=gear reltol=1e-4
.save v(shout)

* The baseline is the average of shout over a short transient from the
* operating point, so a point that failed to converge shows as drift.
* At slow with the leakage sourced the transient's own operating point failed every stepping
* method and fell into the dead state, while op converges and hands the transient its
* solution as the first guess.
.control
let baseline = vector(3)
foreach case 0 1 2
  alterparam drawn = 1e-21
  alterparam sourced = 1e-21
  if $case = 1
    alterparam drawn = 5n
  end
  if $case = 2
    alterparam sourced = 5n
  end
  reset
  op
  tran 10n 10u
  meas tran level avg v(shout) from=5u to=10u
  let baseline[$case] = level
  destroy all
end
let none_mv = baseline[0] * 1000
let shift_pos = (baseline[2] - baseline[0]) * 1000
let shift_neg = (baseline[1] - baseline[0]) * 1000
let shift_pos_mv = abs(shift_pos)
let shift_neg_mv = abs(shift_neg)
echo "baseline_none_mv = $&none_mv"
echo "shift_pos_signed_mv = $&shift_pos"
echo "shift_neg_signed_mv = $&shift_neg"
echo "shift_pos_mv = $&shift_pos_mv"
echo "shift_neg_mv = $&shift_neg_mv"
.endc
.end
