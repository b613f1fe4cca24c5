* STEP FIGURES
* Runs inside a .control block after the transient. The deck sets steps_t0 (the sample before
* the first pulse), steps_period, steps_count, steps_vdd, and the stepped bitlines steps_bl_a
* and steps_bl_b. A step counts when it starts above 0.3 VDD and ends below 0.9 VDD, and each
* figure takes the worse of the two bitlines.
let steps_max = -1e9
let steps_min = 1e9
let steps_start = 1e9
let steps_end = -1e9
let steps_void = 0
foreach steps_side a b
  unlet steps_level
  let steps_level = steps_bl_$steps_side
  let steps_counted = 0
  let steps_i = 0
  while steps_i le steps_count
    let steps_at = steps_t0 + steps_i*steps_period
    let steps_sample = -1e9
    meas tran steps_sample find steps_level at=$&steps_at
    if steps_sample lt -1e8
      let steps_void = 1
    end
    if steps_i eq 0
      let steps_start = min(steps_start, 100*steps_sample/steps_vdd)
    else
      if (steps_before gt 0.3*steps_vdd) and (steps_sample lt 0.9*steps_vdd)
        let steps_size = 100*(steps_before - steps_sample)/steps_vdd
        let steps_max = max(steps_max, steps_size)
        let steps_min = min(steps_min, steps_size)
        let steps_counted = steps_counted + 1
      end
    end
    let steps_before = steps_sample
    let steps_i = steps_i + 1
  end
  let steps_end = max(steps_end, 100*steps_before/steps_vdd)
  if steps_counted eq 0
    echo error: no step of bitline $steps_side lies between 0.9 and 0.3 VDD
    let steps_void = 1
  end
end
if steps_void eq 0
  echo max_step_pct = $&steps_max
  echo min_step_pct = $&steps_min
  echo start_pct = $&steps_start
  echo end_pct = $&steps_end
else
  echo error: the step figures could not be measured
end
