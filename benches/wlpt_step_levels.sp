* LEVEL PER CODE
* Runs inside a .control block after the step figures, with the same steps_* inputs. Prints both
* stepped bitlines after each code k (level_a_NN, level_b_NN), sampled where the step figures
* sample them, for the code table.
foreach steps_side a b
  unlet steps_level
  let steps_level = steps_bl_$steps_side
  let steps_i = 0
  while steps_i le steps_count
    let steps_at = steps_t0 + steps_i*steps_period
    let steps_sample = -1e9
    meas tran steps_sample find steps_level at=$&steps_at
    if steps_sample lt -1e8
      echo error: no bitline level after code $&steps_i
    else
      if steps_i lt 10
        echo level_{$steps_side}_0$&steps_i = $&steps_sample
      else
        echo level_{$steps_side}_$&steps_i = $&steps_sample
      end
    end
    let steps_i = steps_i + 1
  end
end
