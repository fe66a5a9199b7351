* kamfe model: Mf's f0, the pole-zero residual and the CSPA's swing, the core alone
.param drawn=5n thermal=0.025865
.csparam thermal={thermal}

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

* bias block for the core's current and VR2
iref_source vdda iref 10u
riref_shunt vdda iref 10meg
xbias iref settle vr2 ibias_core ibias_pzamp ibias_shaper ibias_blr ibias_disc vdda vssa vssi kamfe_bias
cw_vr2 vr2 vssa 5f

* detector, 5 pF with 5 nA drawn
* detector return, held at the level of vssi and joined to it only at this source
vdetector_return detector_return 0 0
cdetector in detector_return 5p
ddrawn detector_return in drawn_leakage
.model drawn_leakage d(is={drawn} xti=0 eg=0)

* charge steps from a bench capacitor, 10 ns edges through 50 Ohm
* Each step is taken back 2 us later, where Mf's strong conduction below rest returns out
* within a few us, so six charges fit in one short record.
ccharge in charge_plate 100f
vcharge charge_far 0 pwl(0 0 5u 0 5.01u -0.13 7u -0.13 7.01u 0 9u 0 9.01u -0.66 11u -0.66 11.01u 0
+ 13u 0 13.01u -1 15u -1 15.01u 0 17u 0 17.01u -2 19u -2 19.01u 0 21u 0 21.01u -3 23u -3 23.01u 0
+ 25u 0 25.01u -4.5 27u -4.5 27.01u 0)
rcharge charge_far charge_plate 50

* settle low, vg2 held by a source with a current meter
vsettle settle_far 0 0
rsettle settle_far settle 1k
vvg2 vg2_far 0 0.45
vmeter vg2_far vg2 0
xcore in in in out vg2 settle ibias_core vdda vssa vddd vssd vssi kamfe_core
cw_in in vssi 10f
cw_out out vssa 5f

.options method=gear reltol=1e-4 abstol=1e-15

* The sweep is a series of operating points, each found afresh, because a DC sweep lost
* convergence in the core's nanoampere nodes at slow. The points run from the level of
* out, where the Mpz units carry nothing, past 5 Ut, and then about VR2. The bench sets
* thermal to kT/q at the corner's temperature.
.control
op
set rest = $curplot
let levels = vector(7)
let levels[0] = v(out)
let levels[1] = v(out) + 3 * thermal
let levels[2] = v(out) + 5 * thermal
let levels[3] = v(out) + 7 * thermal
let levels[4] = v(vr2) - 20m
let levels[5] = v(vr2)
let levels[6] = v(vr2) + 20m
let out_level_mv = v(out) * 1e3
let vr2_level = v(vr2)
echo "out_level_mv = $&out_level_mv"
echo "core_vr2_v = $&vr2_level"
echo "* level current" > model_vg2_sweep.txt
let index = 0
while index < 7
  let level = levels[index]
  alter vvg2 dc = $&level
  op
  set point = $curplot
  setplot $rest
  let current = {$point}.vmeter#branch
  echo "$&level $&current" >> model_vg2_sweep.txt
  let index = index + 1
end

* charge into vg2 within 1 us of each step, vg2 back at VR2
* That charge, N times the charge that the CSPA passes, is what the shaper sees. The step
* of out itself is not linear in the charge, because Mf's transcapacitance moves with v.
let vr2_level = {$rest}.vr2_level
alter vvg2 dc = $&vr2_level
tran 5n 28u 0 20n
let into_vg2 = -i(vmeter)
foreach start 5 9 13 17 21 25
  let before = ($start - 0.5) * 1u
  let from = $start * 1u
  let to = ($start + 1) * 1u
  meas tran vg2_base avg into_vg2 from=$&before to=$&from
  meas tran vg2_total integ into_vg2 from=$&from to=$&to
  let charge_fc = (vg2_total - vg2_base * 1u) * 1e15
  echo "vg2_charge_{$start}us_fc = $&charge_fc"
end
.endc
.end
