Known-answer test of the WLPT step figures, with the two bitlines in both orders

* Bitline a gives the lowest start and the highest end, bitline b the largest and the only
* rising step. Samples fall at 0.9 ns + i ns. Expected, in % of 1.8 V: max_step_pct 50,
* min_step_pct -2.7778 (1.50 to 1.55 V), start_pct 99.444, end_pct 27.778. The step of b from
* 0.40 to 0.10 V starts below 0.3 VDD and the step of a from 1.79 to 1.70 V ends above 0.9 VDD,
* so neither counts. The first step is 11.111 % (b, 1.80 to 1.60 V), and a reaches 0.3 VDD
* after 6 pulses, b after 5, so code_to_30pct is 6.
* Each pulse of p is 100 ps wide between its 50 % points (1.00 and 1.10 ns in its own cycle).
* The replica node f rises through 0.9 V at 1.08 ns, at 1.07 ns in the third pulse and at 1.12 ns,
* after the pulse has ended, in the fifth. Bitline a falls evenly across the pulse, so 20 % of its
* step comes after the flip (30 % in the third, none in the fifth); bitline b is done by 1.05 ns,
* so none of its step does. Expected: after_flip_pct 30, loop_pct 30 (-20 in the fifth),
* tpw_ns 0.1.
va a 0 pwl(0 1.79 1.0n 1.79 1.1n 1.70 2.0n 1.70 2.1n 1.55 3.0n 1.55 3.1n 1.50 4.0n 1.50 4.1n 1.20
+ 5.0n 1.20 5.1n 1.00 6.0n 1.00 6.1n 0.50)
vb b 0 pwl(0 1.80 1.0n 1.80 1.05n 1.60 2.0n 1.60 2.05n 1.50 3.0n 1.50 3.05n 1.55 4.0n 1.55 4.05n 1.30
+ 5.0n 1.30 5.05n 0.40 6.0n 0.40 6.05n 0.10)
vp p 0 pulse(0 1.8 0.99n 20p 20p 80p 1n 6)
vf f 0 pwl(0 0 1.075n 0 1.085n 1.8 1.5n 1.8 1.51n 0 2.075n 0 2.085n 1.8 2.5n 1.8 2.51n 0
+ 3.065n 0 3.075n 1.8 3.5n 1.8 3.51n 0 4.075n 0 4.085n 1.8 4.5n 1.8 4.51n 0
+ 5.115n 0 5.125n 1.8 5.5n 1.8 5.51n 0 6.075n 0 6.085n 1.8 6.5n 1.8 6.51n 0)
ra a 0 1k
rb b 0 1k
rp p 0 1k
rf f 0 1k

.control
tran 10p 7.5n
let steps_t0 = 0.9n
let steps_period = 1n
let steps_count = 6
let steps_vdd = 1.8
let steps_pulse = v(p)
let steps_flip = v(f)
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
  if abs(steps_first - 11.1111) gt 1e-3
    let failures = failures + 1
  end
  if steps_code ne 6
    let failures = failures + 1
  end
  if abs(steps_after - 30) gt 1e-2
    let failures = failures + 1
  end
  if abs(steps_loop - 30) gt 1e-2
    let failures = failures + 1
  end
  if abs(steps_width - 0.1n) gt 1e-13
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
