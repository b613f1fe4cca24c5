Fenmark WLPT screen of a healthy cell, both backgrounds, at the code of the supply

.include build/netlist/refcell_row_load.spice
.include spice/stress.spice
.include spice/wlpt_codes.spice
.include benches/wlpt_common.sp
.include benches/wlpt_stimulus.sp

* COLUMN
* The unselected word lines are held low by their drivers.
xcol BL BLB WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_FAR RWWL PCH_B PCH_B TLOAD WEN WEN_B D SAE ISO_B SAT SAC VDD 0 column

* RWL LOAD
* The other 15 columns' reference cells load RWL and RWWL. Their bitlines sit at VDD.
* They share one bias, so one copy with every device at m = 15 stands for them.
xload VDD VDD RWL RWWL VDD 0 refcell_row_load copies=15

.csparam vddval = {vdd}
.csparam code = {k}
.csparam periodval = {period}
.csparam tendval = {tend}
.csparam written0 = {tc(pass(0)+1)-0.5n}
.csparam written1 = {tc(pass(1)+1)-0.5n}
.csparam stress0 = {tc(stress(0))}
.csparam stress1 = {tc(stress(1))}
.csparam end0 = {tc(pass(1))-0.5n}
.csparam end1 = {tc(2*npass)-0.5n}

* As in the steps deck, trtol is tight so that the solver cannot step over the replica's flip.
* At trtol=2 the bitline after 15 pulses read 55 mV higher at tt; at 0.6 and 0.3 it agrees
* within 1 mV (doc/notes/stress-width-solver.md).
.option trtol=0.6

.control
save BL BLB WL0 xcol.xcell0.q xcol.xcell0.qb
tran 20p $&tendval 0 2n
let np = length(time)
echo time_points = $&np
echo code = $&code

* BITLINE AT STRESS
* The stepped bitline is BL with D = 1 and BLB with D = 0, sampled at the stress cycle's CLK edge.
let stress_bl0 = -1e9
let stress_bl1 = -1e9
meas tran stress_bl0 find v(bl) at=$&stress0
meas tran stress_bl1 find v(blb) at=$&stress1
let stress_to = stress0 + periodval
meas tran node_min0 min v(xcol.xcell0.q) from=$&stress0 to=$&stress_to
let stress_to = stress1 + periodval
meas tran node_min1 min v(xcol.xcell0.qb) from=$&stress1 to=$&stress_to

* STRESS WIDTH
* Word line of the first stress cycle above VDD/2, as timed by the stress path.
let stress_half = vddval/2
meas tran stress_width trig v(wl0) val=$&stress_half rise=1 td=$&stress0 targ v(wl0) val=$&stress_half fall=1 td=$&stress0
let stress_ns = 1e9*stress_width
echo stress_ns = $&stress_ns

* FLIPS
let flips_void = 0
let flips_vdd = vddval
let flips_q = v(xcol.xcell0.q)
let flips_qb = v(xcol.xcell0.qb)
let flips_data = 1
let flips_written_at = written0
let flips_end_at = end0
.include benches/wlpt_flip.sp
let flipped0 = flips_flipped
let flips_q = v(xcol.xcell0.q)
let flips_qb = v(xcol.xcell0.qb)
let flips_data = 0
let flips_written_at = written1
let flips_end_at = end1
.include benches/wlpt_flip.sp
let flipped1 = flips_flipped

if flips_void eq 0
  let healthy = max(flipped0, flipped1)
  let stress_bl = min(stress_bl0, stress_bl1)
  let node_min = min(node_min0, node_min1)
  echo healthy_flips = $&healthy
  echo stress_bl_v = $&stress_bl
  echo node_min_v = $&node_min
else
  echo error: the screen of the healthy cell could not be judged
end
.endc
.end
