vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

* bias current
ibias_source vdda ibias 10u
rbias_shunt vdda ibias 10meg

* detector return, held at the level of vssi and joined to it only at this source
vdetector_return detector_return 0 0
* The sourced leakage's diode is reverse-biased from a detector bias above the return.
vdetector_bias detector_bias detector_return {vdd}

* detector, with the injection capacitor counted in its capacitance
cdetector in detector_return {cdet-100f}
ddrawn detector_return in drawn_leakage
dsourced in detector_bias sourced_leakage
.model drawn_leakage d(is={drawn} xti=0 eg=0)
.model sourced_leakage d(is={sourced} xti=0 eg=0)

* 13 fC, then 66 fC, from a bench capacitor, 10 ns edges through 50 Ohm; events=0 fires none
.param events=1
ccharge in charge_plate 100f
vcharge charge_far 0 pwl(0 0 {first} 0 {first+10n} {-0.13*events} {second} {-0.13*events}
+ {second+10n} {-0.79*events}) ac 1
rcharge charge_far charge_plate 50

* stand-in for the real-pole amplifier's virtual ground, with a current meter
vvg2 vg2_far 0 0.45
vmeter vg2_far vg2 0

* settle high for the first 200 us
vsettle settle_far 0 pwl(0 {vdd*fast} 200u {vdd*fast} 200.01u 0)
rsettle settle_far settle 1k

xcore in in in out vg2 settle ibias vdda vssa vddd vssd vssi kamfe_core
