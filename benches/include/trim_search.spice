* trim search: the code whose unit delay is nearest 250 ps, left in bit3..bit0 and trim_code

* The unit delay is the open span over seven, the mean of both edges, taken
* on the second pulse as in dline because the first one carries the start-up.
* Delay falls as the code rises, so the binary search ends on the last code
* at or above 250 ps and the code above it is the only other candidate.
* A trial ends at 17 ns, about 1.2 ns after the second pulse leaves tap7 at
* the slowest trial seen (ss, code 8). The third pulse starts at 18 ns.
.control
let search_target = 250p
let search_delays = vector(16) * 0 - 1
let search_code = 0
let search_weight = 8
let search_trial = 8
let search_failed = 0

repeat 6
  if search_trial >= 0
    let search_bit3 = floor(search_trial / 8)
    let search_bit2 = floor(search_trial / 4) - 2 * floor(search_trial / 8)
    let search_bit1 = floor(search_trial / 2) - 2 * floor(search_trial / 4)
    let search_bit0 = search_trial - 2 * floor(search_trial / 2)
    alterparam bit3=$&search_bit3
    alterparam bit2=$&search_bit2
    alterparam bit1=$&search_bit1
    alterparam bit0=$&search_bit0
    reset
    tran 2p 17n 0 25p

    * a failed meas keeps the old value, so each starts from -1
    let search_level = mean(v(vdd)) / 2
    let search_rise = -1
    let search_fall = -1
    meas tran search_rise trig v(tap0) val=$&search_level rise=2 targ v(tap7) val=$&search_level rise=2
    meas tran search_fall trig v(tap0) val=$&search_level fall=2 targ v(tap7) val=$&search_level fall=2

    * trial waveforms, for a bench that lists its vectors in search_waves
    if $?search_waves
      wrdata trim_search_{$&search_trial}.txt $search_waves
    end

    if search_rise <= 0 | search_fall <= 0
      let search_failed = 1
      let search_trial = -1
    else
      let search_delay = (search_rise + search_fall) / 14
      let search_delays[search_trial] = search_delay
      echo trim search code $&search_trial unit delay $&search_delay s

      * binary step
      if search_weight >= 1
        if search_delay >= search_target
          let search_code = search_trial
        end
        let search_weight = search_weight / 2
      end

      * next code: a bit, then the two candidates
      if search_weight >= 1
        let search_trial = search_code + search_weight
      else
        if search_delays[search_code] < 0
          let search_trial = search_code
        else
          let search_trial = -1
          if search_code < 15
            if search_delays[search_code + 1] < 0
              let search_trial = search_code + 1
            end
          end
        end
      end
    end
  end
end

if search_trial >= 0
  let search_failed = 1
end
if search_failed > 0
  echo Error: trim search voided because a tap span was not measured
  quit 1
end

* nearer of the two candidates
let trim_code = search_code
if search_code < 15
  if abs(search_delays[search_code + 1] - search_target) < abs(search_delays[search_code] - search_target)
    let trim_code = search_code + 1
  end
end

let search_bit3 = floor(trim_code / 8)
let search_bit2 = floor(trim_code / 4) - 2 * floor(trim_code / 8)
let search_bit1 = floor(trim_code / 2) - 2 * floor(trim_code / 4)
let search_bit0 = trim_code - 2 * floor(trim_code / 2)
alterparam bit3=$&search_bit3
alterparam bit2=$&search_bit2
alterparam bit1=$&search_bit1
alterparam bit0=$&search_bit0
.endc
