* kamfe core: CSPA levels, loop, step, recovery and the pole-zero current into vg2
.include ../spice/kamfe_core.spice
.param cdet=5p drawn=5n sourced=1e-21 fast=1
.param first=300u second=450u
.csparam first={first}
.csparam second={second}

.include core_fixture.inc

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
* Each direction runs once with no event, and its charge and currents over the same windows
* are taken off the event's: the servo is still settling from the release of settle 100 us
* before the first event, and that drift alone read 1.2 fC over the window at typical.
* The run with no event only drifts, so it takes steps of up to 1 us.
save v(in) v(out) i(vmeter) i(vsupply)
foreach direction drawn sourced
  alterparam drawn = 1e-21
  alterparam sourced = 1e-21
  alterparam $direction = 5n
  foreach events 0 1
    alterparam events = $events
    reset
    if $events = 0
      tran 20n 560u 0 1u
      set reference = $curplot
    else
      tran 20n 560u 0 0.1u
    end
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
      let at6 = start + 6e-6
      let at20 = start + 20e-6
      let at100 = start + 100e-6
      meas tran base_current avg into_vg2 from=$&before to=$&just_before
      let excess = into_vg2 - base_current
      meas tran event_charge integ excess from=$&just_before to=$&window
      meas tran rest6 find excess at=$&at6
      meas tran rest20 find excess at=$&at20
      meas tran rest100 find excess at=$&at100
      if $events = 0
        let drift_{$event} = vector(4)
        let drift_{$event}[0] = event_charge
        let drift_{$event}[1] = rest6
        let drift_{$event}[2] = rest20
        let drift_{$event}[3] = rest100
      else
        let drift = {$reference}.drift_{$event}
        let event_charge = event_charge - drift[0]
        let scale = event_charge / unit_time
        let charge_fc = event_charge * 1e15
        let rest6_pct = (rest6 - drift[1]) / scale * 100
        let rest20_pct = (rest20 - drift[2]) / scale * 100
        let rest100_pct = (rest100 - drift[3]) / scale * 100
        let peak_end = start + 5e-6
        meas tran base_out avg v(out) from=$&before to=$&just_before
        meas tran top_out max v(out) from=$&start to=$&peak_end
        let step = top_out - base_out
        let low = base_out + 0.1 * step
        let high = base_out + 0.9 * step
        meas tran rise_start when v(out)=$&low rise=1 from=$&start
        meas tran rise_end when v(out)=$&high rise=1 from=$&start
        meas tran recovered when v(out)=$&low fall=1 from=$&peak_end
        let step_mv = step * 1e3
        let rise_ns = (rise_end - rise_start) * 1e9
        let recovery_us = (recovered - start) * 1e6
        echo "step_{$event}fc_{$direction}_mv = $&step_mv"
        echo "rise_{$event}fc_{$direction}_ns = $&rise_ns"
        echo "recovery_{$event}fc_{$direction}_us = $&recovery_us"
        echo "charge_vg2_{$event}fc_{$direction}_fc = $&charge_fc"
        echo "pz_tail_{$event}fc_6us_{$direction}_pct = $&rest6_pct"
        echo "pz_tail_{$event}fc_20us_{$direction}_pct = $&rest20_pct"
        echo "pz_tail_{$event}fc_100us_{$direction}_pct = $&rest100_pct"
      end
    end
  end
  let idle_from = first - 10e-6
  meas tran idle_supply avg i(vsupply) from=$&idle_from to=$&first
  let idle_ua = -idle_supply * 1e6
  echo "supply_tran_{$direction}_ua = $&idle_ua"
  destroy all
end
.endc
.end
