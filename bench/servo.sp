* kamfe leakage servo: idle of the class-AB output, headroom of its nanoampere nodes and the current left in Mf
.include ../spice/kamfe_core.spice
.param cdet=5p drawn=5n sourced=1e-21 fast=0
.param first=10m second=20m
.csparam supply={vdd}

.include core_fixture.inc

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

* Each case starts from the operating point of its own leakage and mode, which is the settled
* state when it converges, and the transient proves it: the normal mode runs 400 us with
* settle low, the fast mode 200 us with settle high. The idle is the smaller output current,
* the headroom each nanoampere node's distance from the nearer rail in the mode in which it
* carries its current; the fast pair's source is lifted to the supply while settle is low.
* A hold node within 25 mV of a rail or an output more than 50 mV off the replica level is
* the dead state, and a level or current that moves between the last two windows is not
* settled; either one stops the bench without its figures.
.control
set normal_nodes = ( servo_tail servo_mirror servo_hold steer_tail steer_ref steer_sink steer_source steer_offset source_gate sink_in sink_vg2 sink_bias nano_p nano_n )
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
  foreach mode 0 1
    alterparam fast = $mode
    reset
    op
    if $mode = 0
      set mode_name = normal
      set nodes = ( $normal_nodes )
      tran 100n 400u 0 2u
      let early = 200e-6
      let from = 300e-6
      let to = 400e-6
    else
      set mode_name = fast
      set nodes = ( $fast_nodes )
      tran 100n 200u 0 2u
      let early = 80e-6
      let from = 140e-6
      let to = 200e-6
    end
    let lock_error = v(out) - v(xcore.replica)
    meas tran lock_late avg lock_error from=$&from to=$&to
    meas tran hold_late avg v(xcore.servo_hold) from=$&from to=$&to
    if abs(lock_late) > 50e-3
      echo "error: servo $case $mode_name: out is $&lock_late V off the replica level, the loop is not locked"
      let servo_failures = servo_failures + 1
    end
    if hold_late < 25e-3 | supply - hold_late < 25e-3
      echo "error: servo $case $mode_name: the hold node is at a rail, $&hold_late V"
      let servo_failures = servo_failures + 1
    end

    * output currents and Mf, normal mode
    if $mode = 0
      meas tran source_early avg i(vsource_meter) from=$&early to=$&from
      meas tran source_late avg i(vsource_meter) from=$&from to=$&to
      meas tran sink_early avg i(vsink_meter) from=$&early to=$&from
      meas tran sink_late avg i(vsink_meter) from=$&from to=$&to
      meas tran mf_early avg i(vmf_meter) from=$&early to=$&from
      meas tran mf_late avg i(vmf_meter) from=$&from to=$&to
      let source_na = abs(source_late) * 1e9
      let sink_na = abs(sink_late) * 1e9
      let idle_na = source_na
      if sink_na < idle_na
        let idle_na = sink_na
      end
      let idle_drift = abs(abs(source_early) - abs(source_late)) + abs(abs(sink_early) - abs(sink_late))
      if idle_drift * 1e9 > 0.02 + 0.02 * idle_na
        echo "error: servo $case: output currents not settled, $&idle_drift A between the last windows"
        let servo_failures = servo_failures + 1
      end
      let mf_na = abs(mf_late) * 1e9
      if abs(mf_early - mf_late) * 1e9 > 0.05
        echo "error: servo $case: Mf current not settled"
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
    end

    * headroom of each node
    foreach node $nodes
      meas tran level_early avg v(xcore.$node) from=$&early to=$&from
      meas tran level avg v(xcore.$node) from=$&from to=$&to
      let headroom_mv = level * 1e3
      if supply - level < level
        let headroom_mv = (supply - level) * 1e3
      end
      if abs(level - level_early) > 2e-3
        echo "error: servo $case: $node not settled in the $mode_name mode"
        let servo_failures = servo_failures + 1
      end
      echo "headroom $mode_name $case $node = $&headroom_mv mV"
      if headroom_mv < servo_levels[2]
        let servo_levels[2] = headroom_mv
      end
    end
    destroy all
  end
end
if servo_failures > 0
  echo "error: servo: $&servo_failures dead or unsettled levels, no figures"
  quit 1
end
let servo_idle_low_na = servo_levels[0]
let servo_idle_high_na = servo_levels[1]
let servo_headroom_mv = servo_levels[2]
let mf_dc_na = servo_levels[3]
print servo_idle_low_na servo_idle_high_na servo_headroom_mv mf_dc_na
.endc
.end
