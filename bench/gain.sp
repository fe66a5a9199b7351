* kamfe gain: charge gain, peaking time and the CSPA open-loop gain at 13 fC
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.param charge=13f tstep=20u

vsupply vdd 0 {vdd}
vground vss 0 0

.include detector.inc
.include references.inc
.include idle.inc

* charge from a bench capacitor, 10 ns edge through 50 Ohm
ccharge in charge_plate 100f
vcharge charge_far 0 pwl(0 0 {tstep} 0 {tstep+10n} {-charge/100f}) ac 1
rcharge charge_far charge_plate 50

xchannel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdd vss kamfe_channel
chit hit 0 20f

.options method=gear reltol=1e-4
.save v(shout) v(in) v(xchannel.out)
.csparam tstep={tstep}
.csparam charge={charge}
.csparam code={code}

.control
tran 5n 30u

* pulse
let before = tstep - 2u
let after = tstep + 5u
meas tran baseline avg v(shout) from=$&before to=$&tstep
meas tran shout_peak max v(shout) from=$&tstep to=$&after
meas tran shout_peak_at max_at v(shout) from=$&tstep to=$&after
let gain_mv_per_fc = (shout_peak - baseline) * 1e3 / (charge * 1e15)
let peak_time_us = (shout_peak_at - tstep - 5n) * 1e6
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "peak_time_us = $&peak_time_us"
echo "trim_code = $&code"

* CSPA open-loop gain as out over in at 1 kHz, inside the closed loop
ac dec 20 100 1g
meas ac out_db find vdb(xchannel.out) at=1k
meas ac in_db find vdb(in) at=1k
let open_loop_gain_db = out_db - in_db
echo "open_loop_gain_db = $&open_loop_gain_db"
.endc
.end
