* Trim search: the die's code is the one whose 13 fC peaking time at 5 pF is nearest
* 1.0 us. The deck's charge source and detector take 13 fC and 5 pF while search is 1.
* The first run is at the middle code and the second jumps by the typical 45 ns a code;
* the walk then goes on a code at a time until both codes beside the crossing have run,
* because the peaking time rises with the code.
* A run whose pulse is under half of 13 fC at 5 mV/fC, or peaks outside 0.5 to 2 us, is a
* dead or unsettled channel: the search stops the deck rather than choose a code from it.
* Each run follows an op, which hands the transient its solution as the first guess: at slow
* with the leakage sourced the transient's own operating point fell into the dead state.
.control
let search_state = vector(8)
let search_state[0] = 3
let search_state[1] = 0
let search_state[2] = -1
let search_state[3] = 1
let search_state[4] = 1
let search_visited = vector(8) * 0
let search_step_us = 0.045
let search_window = 3u
let search_least_height = 32.5m
alterparam search = 1
while search_state[4] > 0
  let search_code = search_state[0]
  alterparam code = $&search_code
  reset
  let search_end = search_charge + search_window + 1u
  let search_after = search_charge + search_window
  let search_before = search_charge - 2u
  op
  tran 5n $&search_end 0 20n
  meas tran search_base avg v(shout) from=$&search_before to=$&search_charge
  meas tran search_top max v(shout) from=$&search_charge to=$&search_after
  meas tran search_peak_at max_at v(shout) from=$&search_charge to=$&search_after
  let search_peak_us = (search_peak_at - search_charge - 5n) * 1e6
  let search_height_mv = (search_top - search_base) * 1e3
  echo "search: code $&search_code peaks at $&search_peak_us us, $&search_height_mv mV high"
  if search_top - search_base < search_least_height
    echo "error: trim search refused code $&search_code, its pulse is $&search_height_mv mV high"
    quit 1
  end
  if search_peak_us < 0.5 | search_peak_us > 2
    echo "error: trim search refused code $&search_code, its pulse peaks at $&search_peak_us us"
    quit 1
  end
  if abs(search_peak_us - 1) < search_state[3]
    let search_state[2] = search_code
    let search_state[3] = abs(search_peak_us - 1)
    let search_state[5] = search_peak_us
    let search_state[6] = search_height_mv
    let search_state[7] = search_base * 1e3
  end
  let search_visited[search_code] = 1
  let search_next = search_code + 1
  if search_peak_us > 1
    let search_next = search_code - 1
  end
  if search_state[1] = 0
    let search_state[1] = 1
    let search_jump = search_code + floor((1 - search_peak_us) / search_step_us + 0.5)
    if search_jump < 0
      let search_jump = 0
    end
    if search_jump > 7
      let search_jump = 7
    end
    if search_jump <> search_code
      let search_next = search_jump
    end
  end
  if search_next < 0
    let search_state[4] = 0
  end
  if search_next > 7
    let search_state[4] = 0
  end
  if search_state[4] > 0
    if search_visited[search_next] > 0
      let search_state[4] = 0
    end
  end
  let search_state[0] = search_next
  setplot const
end
let trim_code = search_state[2]
let trim_peak_time_us = search_state[5]
let trim_height_mv = search_state[6]
let trim_baseline_mv = search_state[7]
echo "trim_code = $&trim_code"
echo "trim_peak_time_us = $&trim_peak_time_us"
echo "trim_height_mv = $&trim_height_mv"
echo "trim_baseline_mv = $&trim_baseline_mv"
alterparam search = 0
alterparam code = $&trim_code
reset
destroy all
.endc
