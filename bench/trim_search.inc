* Trim search: the die's code is the one whose 13 fC peaking time at 5 pF is nearest
* 1.0 us. The deck's charge source and detector take 13 fC and 5 pF while search is 1.
* The walk starts at the middle code and stops one code past the crossing, because the
* peaking time rises with the code.
.control
let search_state = vector(6)
let search_state[0] = 3
let search_state[1] = 0
let search_state[2] = -1
let search_state[3] = 1
let search_state[4] = 1
let search_window = 3u
alterparam search = 1
while search_state[4] > 0
  let search_code = search_state[0]
  alterparam code = $&search_code
  reset
  let search_end = tstep + search_window + 1u
  let search_after = tstep + search_window
  tran 5n $&search_end 0 20n
  meas tran search_peak_at max_at v(shout) from=$&tstep to=$&search_after
  let search_peak_us = (search_peak_at - tstep - 5n) * 1e6
  echo "search: code $&search_code peaks at $&search_peak_us us"
  if abs(search_peak_us - 1) < search_state[3]
    let search_state[2] = search_code
    let search_state[3] = abs(search_peak_us - 1)
    let search_state[5] = search_peak_us
  end
  if search_state[1] = 0
    let search_state[1] = 1
    if search_peak_us > 1
      let search_state[1] = -1
    end
  else
    if search_state[1] * (search_peak_us - 1) >= 0
      let search_state[4] = 0
    end
  end
  let search_state[0] = search_code + search_state[1]
  if search_state[0] < 0
    let search_state[4] = 0
  end
  if search_state[0] > 7
    let search_state[4] = 0
  end
  setplot const
end
let trim_code = search_state[2]
let trim_peak_time_us = search_state[5]
echo "trim_code = $&trim_code"
echo "trim_peak_time_us = $&trim_peak_time_us"
alterparam search = 0
alterparam code = $&trim_code
reset
destroy all
.endc
