* kamfe core: CSPA loop gain at the input device's gate, with the detector and the real-pole amplifier
.include ../spice/kamfe_core.spice
.include ../spice/kamfe_ota.spice
.include ../spice/kamfe_pzamp.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

.include detector.inc

* bias currents, as the bias block's mirrors give them
icore_source vdda ibias_core 10u
rcore_shunt vdda ibias_core 10meg
ipzamp_source vdda ibias_pzamp 5u
rpzamp_shunt vdda ibias_pzamp 10meg

* VR2 through its source impedance
vvr2_source vr2_far 0 0.45
rvr2_source vr2_far vr2 10k
cvr2_decouple vr2 0 10n

* settle low, trim code through the sequencer's output resistance
vsettle settle_far 0 0
rsettle settle_far settle 1k
vtrim2 trim2_far 0 {vdd*floor(code/4)}
vtrim1 trim1_far 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_far 0 {vdd*(code-2*floor(code/2))}
rtrim2 trim2_far trim2 1k
rtrim1 trim1_far trim1 1k
rtrim0 trim0_far trim0 1k

* loop break between in and the gate pin
* The 0 V source carries the voltage injection and the current source the current injection;
* both sit at 0 V DC, so the operating point is the closed loop's.
vbreak gate in dc 0 ac 0
iinject 0 gate dc 0 ac 0

xcore in gate in out vg2 settle ibias_core vdda vssa vddd vssd vssi kamfe_core
xpzamp vg2 pzout pzout vr2 trim2 trim1 trim0 ibias_pzamp vdda vssa vddd vssd vssi kamfe_pzamp
* shaper input and wiring in place of the shaper
cpzout pzout 0 1p

.options method=gear reltol=1e-4

.control
* voltage injection, then current injection
alter @vbreak[acmag] = 1
ac dec 50 1k 1g
let voltage_ratio = -v(in) / v(gate)
alter @vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 1k 1g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), with Ti the ratio of the currents that the
* injection drives into the in side and into the gate side
let into_in = i(vbreak)
let current_ratio = into_in / (1 - into_in)
let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
meas ac loop_at_10k find loop_db at=10k
let phase_at_unity = phase_at_unity - 360 * ceil(phase_at_unity / 360)
let pm_cspa_deg = 180 + phase_at_unity
let ugf_cspa_mhz = unity / 1e6
let loop_gain_10k_db = loop_at_10k
echo "pm_cspa_deg = $&pm_cspa_deg"
echo "ugf_cspa_mhz = $&ugf_cspa_mhz"
echo "loop_gain_10k_db = $&loop_gain_10k_db"
.endc
.end
