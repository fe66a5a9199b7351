* kamfe core: CSPA levels, loop, step, recovery and the pole-zero current into vg2
.include ../spice/kamfe_core.spice
.param cdet=5p drawn=5n sourced=1e-21 fast=1
.param first=300u second=450u
.csparam first={first}
.csparam second={second}
.csparam supply={vdd}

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

* 13 fC, then 66 fC, from a bench capacitor, 10 ns edges through 50 Ohm
ccharge in charge_plate 100f
vcharge charge_far 0 pwl(0 0 {first} 0 {first+10n} -0.13 {second} -0.13 {second+10n} -0.79) ac 1
rcharge charge_far charge_plate 50

* stand-in for the real-pole amplifier's virtual ground, with a current meter
vvg2 vg2_far 0 0.45
vmeter vg2_far vg2 0

* settle high for the first 200 us
vsettle settle_far 0 pwl(0 {vdd*fast} 200u {vdd*fast} 200.01u 0)
rsettle settle_far settle 1k

xcore in in in out vg2 settle ibias vdda vssa vddd vssd vssi kamfe_core

* copies of the servo's output devices and of Mf, their terminals driven from the core's
* nodes, so that their currents read the same on the extracted core as on the schematic
vmeter_supply meter_vdd 0 {vdd}
emeter_in meter_in 0 in 0 1
esource_gate meter_source_gate 0 xcore.source_gate 0 1
vsource_meter meter_in meter_source_drain 0
xsource_copy meter_source_drain meter_source_gate meter_vdd meter_vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
esink_drain meter_sink_far 0 xcore.sink_in 0 1
esink_gate meter_sink_gate 0 xcore.steer_sink 0 1
vsink_meter meter_sink_far meter_sink_drain 0
xsink_copy meter_sink_drain meter_sink_gate 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
emf_drain meter_mf_far 0 out 0 1
vmf_meter meter_mf_far meter_mf_drain 0
emf_gate meter_mf_gate 0 xcore.vgf 0 1
emf_source meter_mf_source 0 in 0 1
xmf_copy meter_mf_drain meter_mf_gate meter_mf_source 0 sg13_lv_nmos w=2u l=60u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.options method=gear reltol=1e-4 abstol=1e-15

.control
* DC levels, supply current with the bias input, and the current into vg2 with no leakage
* and 5 nA each way
* f0 is the drop of that current when vg2 is brought down to the level of out, where the
* N units of Mpz stop conducting, divided by N.
let vg2_na = vector(3)
let levels = vector(6)
foreach case 0 1 2
  alterparam drawn = 1e-21
  alterparam sourced = 1e-21
  if $case = 1
    alterparam drawn = 5n
  end
  if $case = 2
    alterparam sourced = 5n
  end
  reset
  op
  let vg2_na[$case] = -i(vmeter) * 1e9
  if $case = 1
    let levels[0] = v(in) * 1e3
    let levels[1] = v(out) * 1e3
    let levels[2] = v(xcore.vgf) * 1e3
    let levels[3] = (v(xcore.replica) - v(in)) * 1e3
    let levels[4] = -i(vsupply) * 1e6
    let out_level = v(out)
    let levels[5] = i(vmeter)
    alter vvg2 dc = $&out_level
    op
    let levels[5] = (levels[5] - i(vmeter)) / 4 * 1e9
  end
  destroy all
end
let in_level_mv = levels[0]
let out_level_mv = levels[1]
let vgf_mv = levels[2]
let replica_offset_mv = levels[3]
let supply_ua = levels[4]
let f0_na = levels[5]
let vg2_none_na = vg2_na[0]
let vg2_drawn_na = vg2_na[1]
let vg2_sourced_na = vg2_na[2]
print in_level_mv out_level_mv vgf_mv replica_offset_mv f0_na supply_ua
print vg2_none_na vg2_drawn_na vg2_sourced_na

* CSPA loop at 5 and 10 pF, with the drawn leakage
* The loop closes inside the cell, so the open-loop gain is out over in inside the
* closed loop, and the loop gain follows from the closed-loop response to the charge
* capacitor's current, T = -out Yf / (i + out Yf), with Yf the admittance of Cf
* taken where the loop gain is large.
alterparam drawn = 5n
alterparam sourced = 1e-21
let loop_figures = vector(6)
foreach detector 5p 10p
  alterparam cdet = $detector
  reset
  ac dec 40 10 1g
  let omega = 2 * pi * frequency
  let injected = (v(charge_plate) - v(in)) * j(omega) * 100e-15
  let closed_imag = imag(-injected / v(out))
  meas ac feedback_at_100k find closed_imag at=100k
  let feedback_f = feedback_at_100k / (2 * pi * 100e3)
  let admittance = j(omega) * feedback_f
  let loop = -v(out) * admittance / (injected + v(out) * admittance)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  let forward_db = db(v(out) / v(in))
  meas ac unity when loop_db=0 fall=1
  meas ac phase_at find loop_deg when loop_db=0 fall=1
  let phase_at = phase_at - 360 * ceil(phase_at / 360)
  meas ac forward_at_1k find forward_db at=1k
  if $detector = 5p
    let loop_figures[0] = forward_at_1k
    let loop_figures[1] = feedback_f * 1e15
    let loop_figures[2] = unity / 1e6
    let loop_figures[3] = 180 + phase_at
  else
    let loop_figures[4] = unity / 1e6
    let loop_figures[5] = 180 + phase_at
  end
  destroy all
end
let open_loop_gain_db = loop_figures[0]
let feedback_cap_ff = loop_figures[1]
let ugf_5pf_mhz = loop_figures[2]
let pm_5pf_deg = loop_figures[3]
let ugf_10pf_mhz = loop_figures[4]
let pm_10pf_deg = loop_figures[5]
print open_loop_gain_db feedback_cap_ff ugf_5pf_mhz pm_5pf_deg ugf_10pf_mhz pm_10pf_deg
alterparam cdet = 5p

* leakage servo loop, fast and normal, with no leakage and 5 nA each way
* Below the CSPA's band the closed loop gives Yf + Ys, with Ys the servo's transadmittance,
* so the servo's loop gain is Ys / Yf. Yf is Mf's conductance, read at 30 kHz where the servo
* has fallen away, beside the Cf found above.
let servo_figures = vector(4)
let servo_figures[1] = 180
let servo_figures[3] = 180
foreach mode 1 0
  foreach leakage 0 1 2
    alterparam fast = $mode
    alterparam drawn = 1e-21
    alterparam sourced = 1e-21
    if $leakage = 1
      alterparam drawn = 5n
    end
    if $leakage = 2
      alterparam sourced = 5n
    end
    reset
    ac dec 40 1 1meg
    let omega = 2 * pi * frequency
    let injected = (v(charge_plate) - v(in)) * j(omega) * 100e-15
    let closed = -injected / v(out)
    let closed_real = real(closed)
    let closed_imag = imag(closed)
    meas ac conductance find closed_real at=30k
    meas ac susceptance find closed_imag at=100k
    let admittance = conductance + j(omega) * susceptance / (2 * pi * 100e3)
    let servo_loop = (closed - admittance) / admittance
    let servo_db = db(servo_loop)
    let servo_deg = ph(servo_loop) * 180 / pi
    meas ac servo_unity when servo_db=0 fall=1
    meas ac servo_phase find servo_deg when servo_db=0 fall=1
    let margin = 180 + servo_phase
    if $mode = 1
      if margin < servo_figures[1]
        let servo_figures[0] = servo_unity / 1e3
        let servo_figures[1] = margin
      end
    else
      if margin < servo_figures[3]
        let servo_figures[2] = servo_unity / 1e3
        let servo_figures[3] = margin
      end
    end
    destroy all
  end
end
let servo_fast_khz = servo_figures[0]
let pm_servo_fast_deg = servo_figures[1]
let servo_normal_khz = servo_figures[2]
let pm_servo_normal_deg = servo_figures[3]
print servo_fast_khz pm_servo_fast_deg servo_normal_khz pm_servo_normal_deg
alterparam fast = 1


* step, recovery and the pole-zero current, with the leakage drawn and then sourced
* The current left in vg2 after each event is given in % of the event's charge over
* 1.85 us, the scale on which the shaper turns a slow current into a fraction of its peak.
save v(in) v(out) i(vmeter) i(vsupply)
foreach direction drawn sourced
  alterparam drawn = 1e-21
  alterparam sourced = 1e-21
  alterparam $direction = 5n
  reset
  tran 20n 560u 0 0.1u

  let into_vg2 = -i(vmeter)
  let unit_time = 1.85e-6
  foreach event 13 66
    if $event = 13
      let start = first
    else
      let start = second
    end
    let before = start - 10e-6
    let just_before = start - 0.1e-6
    let window = start + 100e-6
    let peak_end = start + 5e-6
    meas tran base_current avg into_vg2 from=$&before to=$&just_before
    meas tran base_out avg v(out) from=$&before to=$&just_before
    let excess = into_vg2 - base_current
    meas tran event_charge integ excess from=$&just_before to=$&window
    meas tran top_out max v(out) from=$&start to=$&peak_end
    let step = top_out - base_out
    let scale = event_charge / unit_time
    let at6 = start + 6e-6
    let at20 = start + 20e-6
    let at100 = start + 100e-6
    meas tran rest6 find excess at=$&at6
    meas tran rest20 find excess at=$&at20
    meas tran rest100 find excess at=$&at100
    let low = base_out + 0.1 * step
    let high = base_out + 0.9 * step
    meas tran rise_start when v(out)=$&low rise=1 from=$&start
    meas tran rise_end when v(out)=$&high rise=1 from=$&start
    meas tran recovered when v(out)=$&low fall=1 from=$&peak_end
    let step_mv = step * 1e3
    let rise_ns = (rise_end - rise_start) * 1e9
    let recovery_us = (recovered - start) * 1e6
    let charge_fc = event_charge * 1e15
    let rest6_pct = rest6 / scale * 100
    let rest20_pct = rest20 / scale * 100
    let rest100_pct = rest100 / scale * 100
    echo "step_{$event}fc_{$direction}_mv = $&step_mv"
    echo "rise_{$event}fc_{$direction}_ns = $&rise_ns"
    echo "recovery_{$event}fc_{$direction}_us = $&recovery_us"
    echo "charge_vg2_{$event}fc_{$direction}_fc = $&charge_fc"
    echo "pz_tail_{$event}fc_6us_{$direction}_pct = $&rest6_pct"
    echo "pz_tail_{$event}fc_20us_{$direction}_pct = $&rest20_pct"
    echo "pz_tail_{$event}fc_100us_{$direction}_pct = $&rest100_pct"
  end
  let idle_from = first - 10e-6
  meas tran idle_supply avg i(vsupply) from=$&idle_from to=$&first
  let idle_ua = -idle_supply * 1e6
  echo "supply_tran_{$direction}_ua = $&idle_ua"
  destroy all
end

* leakage servo: idle, headroom and the current left in Mf, with no leakage and 5 nA each way
* Each run holds settle high for 200 us and then settles for 3 ms, because the normal mode
* crosses at 0.2 to 1 kHz. The idle is the smaller
* output current, the headroom each nanoampere node's distance from the nearer rail, read
* while it carries its current: the fast pair's nodes with settle high, the rest at the end.
* A hold node within 25 mV of a rail or an output more than 50 mV off the replica level is
* the dead state, and a level or current that still moves between the last two windows of
* 200 us is not settled; either one stops the bench without its figures.
* It runs last, with the charge steps moved out of its record.
alterparam first = 10m
alterparam second = 20m
set normal_nodes = ( servo_tail servo_mirror servo_hold steer_tail steer_ref steer_sink steer_source steer_offset source_gate sink_in sink1 sink_bias nano_p nano_n fast_source )
set fast_nodes = ( fast_tail fast_source fast_mirror servo_tail servo_mirror servo_hold steer_sink steer_source source_gate )
let servo_levels = vector(4)
let servo_levels[0] = 1e3
let servo_levels[1] = 0
let servo_levels[2] = 1e3
let servo_levels[3] = 0
let servo_failures = 0
save v(in) v(out) i(vsource_meter) i(vsink_meter) i(vmf_meter) v(xcore.replica)
foreach node $normal_nodes $fast_nodes
  save v(xcore.$node)
end
foreach leakage 0 1 2
  alterparam drawn = 1e-21
  alterparam sourced = 1e-21
  set case = none
  if $leakage = 1
    alterparam drawn = 5n
    set case = drawn
  end
  if $leakage = 2
    alterparam sourced = 5n
    set case = sourced
  end
  reset
  tran 100n 3.2m 0 2u
  meas tran source_early avg i(vsource_meter) from=2.8m to=3m
  meas tran source_late avg i(vsource_meter) from=3m to=3.2m
  meas tran sink_early avg i(vsink_meter) from=2.8m to=3m
  meas tran sink_late avg i(vsink_meter) from=3m to=3.2m
  meas tran mf_early avg i(vmf_meter) from=2.8m to=3m
  meas tran mf_late avg i(vmf_meter) from=3m to=3.2m
  let lock_error = v(out) - v(xcore.replica)
  meas tran lock_late avg lock_error from=3m to=3.2m
  meas tran hold_late avg v(xcore.servo_hold) from=3m to=3.2m
  if abs(lock_late) > 50e-3
    echo "servo $case: out is $&lock_late V off the replica level, the loop is not locked"
    let servo_failures = servo_failures + 1
  end
  if hold_late < 25e-3
    echo "servo $case: the hold node is at ground"
    let servo_failures = servo_failures + 1
  end
  if supply - hold_late < 25e-3
    echo "servo $case: the hold node is at the supply"
    let servo_failures = servo_failures + 1
  end
  let source_na = abs(source_late) * 1e9
  let sink_na = abs(sink_late) * 1e9
  let idle_na = source_na
  if sink_na < idle_na
    let idle_na = sink_na
  end
  let idle_drift = abs(abs(source_early) - abs(source_late)) + abs(abs(sink_early) - abs(sink_late))
  if idle_drift * 1e9 > 0.02 + 0.02 * idle_na
    echo "servo $case: output currents not settled, $&idle_drift A between the last windows"
    let servo_failures = servo_failures + 1
  end
  let mf_na = abs(mf_late) * 1e9
  if abs(mf_early - mf_late) * 1e9 > 0.05
    echo "servo $case: Mf current not settled"
    let servo_failures = servo_failures + 1
  end
  echo "servo $case: source $&source_na nA, sink $&sink_na nA, Mf $&mf_na nA"
  if idle_na < servo_levels[0]
    let servo_levels[0] = idle_na
  end
  if idle_na > servo_levels[1]
    let servo_levels[1] = idle_na
  end
  if $leakage > 0
    if mf_na > servo_levels[3]
      let servo_levels[3] = mf_na
    end
  end
  foreach mode 0 1
    if $mode = 0
      set mode_name = normal
      set nodes = ( $normal_nodes )
      let from = 3m
      let to = 3.2m
    else
      set mode_name = fast
      set nodes = ( $fast_nodes )
      let from = 140u
      let to = 200u
    end
    foreach node $nodes
      let early = from - 60e-6
      if $mode = 0
        let early = from - 200e-6
      end
      meas tran level_early avg v(xcore.$node) from=$&early to=$&from
      meas tran level avg v(xcore.$node) from=$&from to=$&to
      let headroom_mv = level * 1e3
      if supply - level < level
        let headroom_mv = (supply - level) * 1e3
      end
      if abs(level - level_early) > 2e-3
        echo "servo $case: $node not settled in the $mode_name mode"
        let servo_failures = servo_failures + 1
      end
      echo "headroom $mode_name $case $node = $&headroom_mv mV"
      if headroom_mv < servo_levels[2]
        let servo_levels[2] = headroom_mv
      end
    end
  end
  destroy all
end
if servo_failures > 0
  echo "servo: $&servo_failures dead or unsettled levels, no figures"
  quit 1
end
let servo_idle_low_na = servo_levels[0]
let servo_idle_high_na = servo_levels[1]
let servo_headroom_mv = servo_levels[2]
let mf_dc_na = servo_levels[3]
print servo_idle_low_na servo_idle_high_na servo_headroom_mv mf_dc_na
.endc
.end
