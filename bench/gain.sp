* kamfe gain: charge gain, peaking time and the CSPA open-loop gain at 13 fC
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.include ../spice/kamfe_channel.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.param charge=13f tstep=20u

.include channel.inc

.include charge.inc
.include trim_search.inc

.options method=gear reltol=1e-4
.save v(shout) v(in) v(xchannel.out)
.csparam tstep={tstep}
.csparam charge={charge}

* A plain op ahead of each transient: at slow on the extracted core the transient's own
* operating point failed every stepping method and fell into the dead state, while op
* converges and hands the transient its solution as the first guess.
.control
op
tran 5n 30u 0 20n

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

* CSPA open-loop gain as out over in at 1 kHz, inside the closed loop
ac dec 20 100 1g
meas ac out_db find vdb(xchannel.out) at=1k
meas ac in_db find vdb(in) at=1k
let open_loop_gain_db = out_db - in_db
echo "open_loop_gain_db = $&open_loop_gain_db"
.endc
.end
