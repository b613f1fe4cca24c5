* STEP FIGURES
* Runs inside a .control block after the transient. The deck sets steps_t0 (the sample before
* the first pulse), steps_period, steps_count, steps_vdd, the stepped bitlines steps_bl_a and
* steps_bl_b, the far end of RWL as steps_pulse and the replica's rising node as steps_flip.
* A step counts when it starts above 0.3 VDD and ends below 0.9 VDD, and each figure takes the
* worse of the two bitlines. code_to_30pct is the first pulse count that leaves the bitline at or
* below 0.3 VDD.
* Pulse k lies between samples k-1 and k. Its width runs between the 50 % crossings of
* steps_pulse, its flip is the rise of steps_flip through VDD/2, and the share after the flip is
* the bitline drop from the flip to the end of the pulse over the whole step. A pulse that ends
* before its flip gives a negative share.
let steps_max = -1e9
let steps_min = 1e9
let steps_start = 1e9
let steps_end = -1e9
let steps_after = -1e9
let steps_loop = -1e9
let steps_width = 1e9
let steps_first = -1e9
let steps_code = 0
let steps_half = steps_vdd/2
let steps_void = 0
foreach steps_side a b
  unlet steps_level
  let steps_level = steps_bl_$steps_side
  let steps_counted = 0
  let steps_reached = -1
  let steps_i = 0
  while steps_i le steps_count
    let steps_at = steps_t0 + steps_i*steps_period
    let steps_sample = -1e9
    meas tran steps_sample find steps_level at=$&steps_at
    if steps_sample lt -1e8
      let steps_void = 1
    end
    if (steps_reached lt 0) and (steps_sample le 0.3*steps_vdd)
      let steps_reached = steps_i
    end
    if steps_i eq 0
      let steps_start = min(steps_start, 100*steps_sample/steps_vdd)
    else
      if steps_i eq 1
        let steps_first = max(steps_first, 100*(steps_before - steps_sample)/steps_vdd)
      end

      * pulse timing
      let steps_from = steps_at - steps_period
      let steps_rise = -1
      let steps_flip_at = -1
      let steps_fall = -1
      meas tran steps_rise when steps_pulse=$&steps_half rise=1 td=$&steps_from
      if steps_rise gt steps_from
        meas tran steps_flip_at when steps_flip=$&steps_half rise=1 td=$&steps_rise
        meas tran steps_fall when steps_pulse=$&steps_half fall=1 td=$&steps_rise
      end
      if (steps_rise le steps_from) or (steps_flip_at le steps_rise) or (steps_flip_at ge steps_at) or (steps_fall le steps_rise) or (steps_fall ge steps_at)
        echo error: pulse $&steps_i does not rise and flip and fall within its own cycle
        let steps_void = 1
      else
        let steps_loop = max(steps_loop, 100*(steps_fall - steps_flip_at)/(steps_fall - steps_rise))
        let steps_width = min(steps_width, steps_fall - steps_rise)
      end

      * step and the share after the flip
      if (steps_before gt 0.3*steps_vdd) and (steps_sample lt 0.9*steps_vdd)
        let steps_size = 100*(steps_before - steps_sample)/steps_vdd
        let steps_max = max(steps_max, steps_size)
        let steps_min = min(steps_min, steps_size)
        let steps_counted = steps_counted + 1
        if (steps_size gt 0) and (steps_void eq 0)
          let steps_at_flip = -1e9
          let steps_at_fall = -1e9
          meas tran steps_at_flip find steps_level at=$&steps_flip_at
          meas tran steps_at_fall find steps_level at=$&steps_fall
          let steps_share = (steps_at_flip - steps_at_fall)/(steps_before - steps_sample)
          let steps_after = max(steps_after, 100*steps_share)
        end
      end
    end
    let steps_before = steps_sample
    let steps_i = steps_i + 1
  end
  let steps_end = max(steps_end, 100*steps_before/steps_vdd)
  if steps_reached lt 0
    let steps_code = -1e9
  end
  if (steps_reached ge 0) and (steps_code gt -1e8)
    let steps_code = max(steps_code, steps_reached)
  end
  if steps_counted eq 0
    echo error: no step of bitline $steps_side lies between 0.9 and 0.3 VDD
    let steps_void = 1
  end
end
if steps_after lt -1e8
  echo error: no counted step fell to give the share after the flip
  let steps_void = 1
end
if steps_void eq 0
  let steps_width_ns = 1e9*steps_width
  echo first_step_pct = $&steps_first
  echo max_step_pct = $&steps_max
  echo min_step_pct = $&steps_min
  echo start_pct = $&steps_start
  echo end_pct = $&steps_end
  echo after_flip_pct = $&steps_after
  echo loop_pct = $&steps_loop
  echo tpw_ns = $&steps_width_ns
  if steps_code ge 0
    echo code_to_30pct = $&steps_code
  else
    echo error: a bitline never reaches 0.3 VDD, so no code is printed for it
  end
else
  echo error: the step figures could not be measured
end
