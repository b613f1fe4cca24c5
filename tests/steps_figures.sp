Known-answer test of the WLPT step figures, with the two bitlines in both orders

* Bitline a gives the lowest start and the highest end, bitline b the largest and the only
* rising step. Samples fall at 0.9 ns + i ns. Expected, in % of 1.8 V: max_step_pct 50,
* min_step_pct -2.7778 (1.50 to 1.55 V), start_pct 99.444, end_pct 27.778. The step of b from
* 0.40 to 0.10 V starts below 0.3 VDD and the step of a from 1.79 to 1.70 V ends above 0.9 VDD,
* so neither counts.
va a 0 pwl(0 1.79 1.0n 1.79 1.1n 1.70 2.0n 1.70 2.1n 1.55 3.0n 1.55 3.1n 1.50 4.0n 1.50 4.1n 1.20
+ 5.0n 1.20 5.1n 1.00 6.0n 1.00 6.1n 0.50)
vb b 0 pwl(0 1.80 1.0n 1.80 1.1n 1.60 2.0n 1.60 2.1n 1.50 3.0n 1.50 3.1n 1.55 4.0n 1.55 4.1n 1.30
+ 5.0n 1.30 5.1n 0.40 6.0n 0.40 6.1n 0.10)
ra a 0 1k
rb b 0 1k

.control
tran 10p 7.5n
let steps_t0 = 0.9n
let steps_period = 1n
let steps_count = 6
let steps_vdd = 1.8
let failures = 0

foreach order 1 2
  if $order eq 1
    let steps_bl_a = v(a)
    let steps_bl_b = v(b)
  else
    let steps_bl_a = v(b)
    let steps_bl_b = v(a)
  end
.include ../benches/wlpt_step_figures.sp
  if steps_void ne 0
    let failures = failures + 1
  end
  if abs(steps_max - 50) gt 1e-3
    let failures = failures + 1
  end
  if abs(steps_min + 2.77778) gt 1e-3
    let failures = failures + 1
  end
  if abs(steps_start - 99.4444) gt 1e-3
    let failures = failures + 1
  end
  if abs(steps_end - 27.7778) gt 1e-3
    let failures = failures + 1
  end
end

if failures eq 0
  echo steps_figures: passed
  quit 0
end
echo steps_figures: $&failures checks failed
quit 1
.endc
.end
