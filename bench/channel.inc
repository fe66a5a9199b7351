* supply
vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

.include detector.inc
.include references.inc
.include idle.inc

xchannel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdda vssa vddd vssd vssi kamfe_channel
* hit loads the sequencer's input pad
chit hit 0 20f

* operating-point guess
* The channel also has a dead state with every loop at ground, which the operating point
* found in a few mismatch samples and at slow on the extracted core. The guesses are the
* working levels near every corner, and they are released after the first iteration.
.nodeset v(in)=0.3 v(xchannel.out)=0.3 v(xchannel.vg2)=0.45 v(xchannel.pzout)=0.45
.nodeset v(shout)=0.15 v(xchannel.vhold)=0.4
* The core's own nodes need guesses too: with the leakage sourced at slow, gmin and source
* stepping failed from the port guesses alone, and the transient fallback found the dead state.
.nodeset v(xchannel.xcore.high)=0.65 v(xchannel.xcore.replica)=0.35 v(xchannel.xcore.vgf)=0.55
.nodeset v(xchannel.xcore.fold)=0.83 v(xchannel.xcore.cascode_n)=0.5 v(xchannel.xcore.drain)=0.15
* The servo's hold node sits lower with the leakage sourced (0.17 V against 0.22 V at slow), so
* a bench may move its guess with servo_hold_guess.
.param servo_hold_guess=0.22
.nodeset v(xchannel.xcore.sink)=0.135 v(xchannel.xcore.servo_hold)={servo_hold_guess}
.nodeset v(xchannel.xcore.servo_tail)=0.69
.nodeset v(xchannel.xcore.replica_fold)=0.79 v(xchannel.xcore.replica_drain)=0.15
* The cascode filter's far side needs its own guess: with the PMOS gate capacitor on
* cascode_n, every stepping failed at slow in mismatch sample 12 without it.
.nodeset v(xchannel.xcore.cascode_n_raw)=0.5
