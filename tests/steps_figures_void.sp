Test that the WLPT step figures are voided when a bitline never steps, or a signal is missing or garbled

* Bitline a steps normally under three good pulses. Bitline b stays at VDD in the first case and is
* absent in the second. The replica node never flips in the third case, the far end of RWL never
* falls in the fourth, and the replica node is absent in the fifth. Each case must set steps_void.
va a 0 pwl(0 1.80 1.0n 1.80 1.1n 1.60 2.0n 1.60 2.1n 1.40 3.0n 1.40 3.1n 1.20)
vb b 0 1.8
vp p 0 pulse(0 1.8 0.99n 20p 20p 80p 1n 3)
vf f 0 pulse(0 1.8 1.075n 10p 10p 400p 1n 3)
vstuck stuck 0 pwl(0 0 0.99n 0 1.01n 1.8)
ra a 0 1k
rb b 0 1k
rp p 0 1k
rf f 0 1k
rstuck stuck 0 1k

.control
tran 10p 4n
let steps_t0 = 0.9n
let steps_period = 1n
let steps_count = 3
let steps_vdd = 1.8
let failures = 0

let steps_pulse = v(p)
let steps_flip = v(f)
let steps_bl_a = v(a)
let steps_bl_b = v(b)
.include ../benches/wlpt_step_figures.sp
if steps_void eq 0
  let failures = failures + 1
end

unlet steps_bl_b
let steps_bl_a = v(a)
let steps_bl_b = v(nosuchnode)
.include ../benches/wlpt_step_figures.sp
if steps_void eq 0
  let failures = failures + 1
end

let steps_bl_b = v(a)
let steps_flip = 0*v(f)
.include ../benches/wlpt_step_figures.sp
if steps_void eq 0
  let failures = failures + 1
end

let steps_flip = v(f)
let steps_pulse = v(stuck)
.include ../benches/wlpt_step_figures.sp
if steps_void eq 0
  let failures = failures + 1
end

unlet steps_flip
let steps_pulse = v(p)
let steps_flip = v(nosuchnode)
.include ../benches/wlpt_step_figures.sp
if steps_void eq 0
  let failures = failures + 1
end

if failures eq 0
  echo steps_figures_void: passed
  quit 0
end
echo steps_figures_void: $&failures checks failed
quit 1
.endc
.end
