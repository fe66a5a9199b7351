* supply
vsupply vdd 0 {vdd}
vground vss 0 0

.include detector.inc
.include references.inc
.include idle.inc

xchannel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdd vss kamfe_channel
* hit loads the sequencer's input pad
chit hit 0 20f

* operating-point guess
* The channel also has a dead state with every loop at ground, which the operating point
* found in a few mismatch samples and at slow on the extracted core. The guesses are the
* working levels near every corner, and they are released after the first iteration.
.nodeset v(in)=0.3 v(xchannel.out)=0.3 v(xchannel.vg2)=0.45 v(xchannel.pzout)=0.45
.nodeset v(shout)=0.15 v(xchannel.vhold)=0.4
