Test that the WLPT step figures are voided when a bitline never steps or is missing

* Bitline a steps normally. Bitline b stays at VDD in the first case and is absent in the second.
* Each case must set steps_void and print no figure.
va a 0 pwl(0 1.80 1.0n 1.80 1.1n 1.60 2.0n 1.60 2.1n 1.40 3.0n 1.40 3.1n 1.20)
vb b 0 1.8
ra a 0 1k
rb b 0 1k

.control
tran 10p 4n
let steps_t0 = 0.9n
let steps_period = 1n
let steps_count = 3
let steps_vdd = 1.8
let failures = 0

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

if failures eq 0
  echo steps_figures_void: passed
  quit 0
end
echo steps_figures_void: $&failures checks failed
quit 1
.endc
.end
