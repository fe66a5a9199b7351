* kamfe stability: loop gain of each feedback loop by double injection at its own pin
.include ../spice/kamfe_pzamp.spice
.include ../spice/kamfe_shaper.spice
.param cdet=5p drawn=5n sourced=1e-21 code=3 threshold=0.215
.csparam supply={vdd}

vsupply vdda 0 {vdd}
vground vssa 0 0
vsupply_digital vddd 0 {vdd}
vground_digital vssd 0 0
vground_input vssi 0 0

.include detector.inc
.include references.inc
.include idle.inc

* blocks as the channel joins them, each loop opened at its pin
* Each break is a 0 V source with its positive side on the loop's input and a current source
* into the driving side. With no AC on either, a break is a plain wire, so only the loop
* under test is open.
xbias iref settle vr2 ibias_core ibias_pzamp ibias_shaper ibias_blr ibias_disc vdda vssa vssi kamfe_bias
xinject in vinj strobe vssa vddd vssd vssi kamfe_inject
xcore in gate servo out vg2 settle ibias_core vdda vssa vddd vssd vssi kamfe_core
xpzamp vg2 pzamp_drive pzout vr2 trim2 trim1 trim0 ibias_pzamp vdda vssa vddd vssd vssi kamfe_pzamp
xshaper pzout shaper_drive shaper_loop shout vhold trim2 trim1 trim0 ibias_shaper vdda vssa vddd vssd vssi kamfe_shaper
xblr shout vblr blr_drive settle ibias_blr vdda vssa vddd vssd vssi kamfe_blr
xdisc shout vth hit ibias_disc vdda vssa vddd vssd vssi kamfe_disc
chit hit 0 20f

* CSPA at the input device's gate
vbreak_cspa gate in dc 0 ac 0
ibreak_cspa 0 in dc 0 ac 0

* leakage servo at its output
vbreak_leak in servo dc 0 ac 0
ibreak_leak 0 servo dc 0 ac 0

* real-pole amplifier at its OTA output
vbreak_pzamp pzout pzamp_drive dc 0 ac 0
ibreak_pzamp 0 pzamp_drive dc 0 ac 0

* shaper at its OTA output
vbreak_shaper shaper_loop shaper_drive dc 0 ac 0
ibreak_shaper 0 shaper_drive dc 0 ac 0

* restorer between its output and the shaper's reference input
vbreak_blr vhold blr_drive dc 0 ac 0
ibreak_blr 0 blr_drive dc 0 ac 0

* wire loads between the blocks
cw_in in vssi 10f
cw_out out vssa 5f
cw_vg2 vg2 vssa 5f
cw_pzout pzout vssa 5f
cw_shout shout vssa 10f
cw_vhold vhold vssa 5f
cw_vr2 vr2 vssa 5f
cw_hit hit vssa 5f
cw_settle settle vssa 5f
cw_trim2 trim2 vssa 3f
cw_trim1 trim1 vssa 3f
cw_trim0 trim0 vssa 3f
cw_ibias_core ibias_core vssa 3f
cw_ibias_pzamp ibias_pzamp vssa 3f
cw_ibias_shaper ibias_shaper vssa 3f
cw_ibias_blr ibias_blr vssa 3f
cw_ibias_disc ibias_disc vssa 3f

* operating-point guess, away from the dead state with every loop at ground
.nodeset v(in)=0.3 v(out)=0.3 v(vg2)=0.45 v(pzout)=0.45 v(shout)=0.15 v(vhold)=0.4

.options method=gear reltol=1e-4

.control
* Middlebrook's general result from a voltage and a current injection at one point:
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(driver) / v(input) and Ti the ratio of the
* injected current that the driver takes to the part that reaches the loop's input.
* The margin is read at the highest unity crossing of each loop.
let margins = vector(12) * 0
let unities = vector(12) * 0
let open_loop_gain_db = 0
let index = 0
foreach case cspa cspa_10pf pzamp shaper blr_fast blr_normal leak_fast_drawn leak_fast_sourced leak_fast_none leak_normal_drawn leak_normal_sourced leak_normal_none

  * detector, leakage and mode
  alter cdetector 5p
  altermod drawn_leakage is = 5e-9
  altermod sourced_leakage is = 1e-21
  let settle_level = 0
  set probe = $case
  strcmp same $case cspa_10pf
  if $same = 0
    set probe = cspa
    alter cdetector 10p
  end
  if index >= 4
    set probe = blr
  end
  if index >= 6
    set probe = leak
  end
  if index = 4 | (index >= 6 & index <= 8)
    let settle_level = supply
  end
  if index = 7 | index = 8 | index = 10 | index = 11
    altermod drawn_leakage is = 1e-21
  end
  if index = 7 | index = 10
    altermod sourced_leakage is = 5e-9
  end
  alter vsettle dc = $&settle_level

  * the break's two sides
  set input = gate
  set driver = in
  strcmp same $probe leak
  if $same = 0
    set input = in
    set driver = servo
  end
  strcmp same $probe pzamp
  if $same = 0
    set input = pzout
    set driver = pzamp_drive
  end
  strcmp same $probe shaper
  if $same = 0
    set input = shaper_loop
    set driver = shaper_drive
  end
  strcmp same $probe blr
  if $same = 0
    set input = vhold
    set driver = blr_drive
  end

  * voltage injection
  alter vbreak_$probe ac = 1
  ac dec 20 0.1 1g
  let tv = -v($driver) / v($input)
  let forward_db = db(v(out) / v(gate))
  set voltage_plot = $curplot
  alter vbreak_$probe ac = 0

  * current injection
  alter ibreak_$probe ac = 1
  ac dec 20 0.1 1g
  let iy = -i(vbreak_$probe)
  let ti = (1 - iy) / iy
  alter ibreak_$probe ac = 0

  * loop gain, crossing and margin
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac unity_$case when loop_db = 0 fall = last
  meas ac phase_$case find loop_deg when loop_db = 0 fall = last
  let phase = phase_$case - 360 * ceil((phase_$case - 90) / 360)
  let margin = 180 + phase
  let unity_khz = unity_$case / 1e3
  let margins[index] = margin
  let unities[index] = unity_khz
  if index >= 4
    meas ac low_$case find loop_db at = 1
    let low_db = low_$case
    echo "pm_{$case}_deg = $&margin"
    echo "unity_{$case}_khz = $&unity_khz"
    echo "loop_gain_{$case}_1hz_db = $&low_db"
  end

  * CSPA open-loop gain at 1 kHz, out over the input device's gate
  if index = 0
    let forward_db = {$voltage_plot}.forward_db
    meas ac open_loop_at_1k find forward_db at = 1k
    let open_loop_gain_db = open_loop_at_1k
  end
  let index = index + 1
end

* worse mode of the restorer, and worst leakage and mode of the servo
let worst = vector(4)
let worst[0] = 4
let worst[1] = 6
let worst[2] = 9
foreach case 5 7 8 10 11
  let group = 0
  if $case >= 7
    let group = 1
  end
  if $case >= 10
    let group = 2
  end
  if margins[$case] < margins[worst[group]]
    let worst[group] = $case
  end
end
let worst[3] = worst[1]
if margins[worst[2]] < margins[worst[1]]
  let worst[3] = worst[2]
end

let pm_cspa_deg = margins[0]
let unity_cspa_khz = unities[0]
let pm_cspa_10pf_deg = margins[1]
let unity_cspa_10pf_khz = unities[1]
let pm_pzamp_deg = margins[2]
let unity_pzamp_khz = unities[2]
let pm_shaper_deg = margins[3]
let unity_shaper_khz = unities[3]
let pm_blr_deg = margins[worst[0]]
let unity_blr_khz = unities[worst[0]]
let pm_leak_fast_deg = margins[worst[1]]
let unity_leak_fast_khz = unities[worst[1]]
let pm_leak_normal_deg = margins[worst[2]]
let unity_leak_normal_khz = unities[worst[2]]
let pm_leak_deg = margins[worst[3]]
let unity_leak_khz = unities[worst[3]]
print open_loop_gain_db
print pm_cspa_deg unity_cspa_khz pm_cspa_10pf_deg unity_cspa_10pf_khz
print pm_pzamp_deg unity_pzamp_khz pm_shaper_deg unity_shaper_khz
print pm_blr_deg unity_blr_khz
print pm_leak_fast_deg unity_leak_fast_khz pm_leak_normal_deg unity_leak_normal_khz
print pm_leak_deg unity_leak_khz
.endc
.end
