* kamfe waves: shaper output at 13, 33 and 66 fC with 5 pF and 5 nA drawn, for the datasheet's plots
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

* Each record goes to shout_CHARGE.txt in the run folder as time and volts.
* The 66 fC record and one with no charge run 310 us past the pulse for the tail,
* which is read against the one with no charge, as in the tail bench, with its largest
* step of 100 ns; at the print step alone the record at fast ran past 30 minutes.
.control
let before = tstep - 2u
let after = tstep + 5u
alterparam charge = 1e-21
reset
op
tran 10n 330u 0 100n
wrdata shout_none.txt v(shout)
destroy all
foreach charge 13f 33f 66f
  alterparam charge = $charge
  reset
  op
  if $charge = 66f
    tran 10n 330u 0 100n
  else
    tran 10n 40u 0 20n
  end
  wrdata shout_{$charge}.txt v(shout)
  meas tran base_{$charge} avg v(shout) from=$&before to=$&tstep
  meas tran peak_{$charge} max v(shout) from=$&tstep to=$&after
  let amplitude = (peak_{$charge} - base_{$charge}) * 1000
  echo "amplitude_{$charge}_mv = $&amplitude"
  destroy all
end
.endc
.end
