* supply
vsupply vdd 0 {vdd}
vground vss 0 0

.include detector.inc
.include references.inc
.include idle.inc

xchannel in iref vblr vth vinj strobe settle trim2 trim1 trim0 hit shout vdd vss kamfe_channel
* hit loads the sequencer's input pad
chit hit 0 20f
