Fenmark WLPT screen of pull-up opens on both sides, both backgrounds, at the code of the supply

.include build/netlist/refcell_row_load.spice
.include spice/stress.spice
.include spice/wlpt_codes.spice
.include build/netlist/bitcell_open_q.spice
.include build/netlist/bitcell_open_qb.spice
.include benches/column_open.sp
.include benches/wlpt_common.sp
.include benches/wlpt_stimulus.sp

* COLUMNS
* Word 0 of each column holds one open: 500 kohm on Q, 500 kohm on QB, 200 kohm on Q, 200 kohm
* on QB. The unselected word lines are held low by their drivers.
xq500 BLQ5 BLBQ5 WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_FAR RWWL PCH_B TLOAD WEN WEN_B D SAE ISO_B SATQ5 SACQ5 VDD 0
+ column_open_q ropen=500k
xqb500 BLQB5 BLBQB5 WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_FAR RWWL PCH_B TLOAD WEN WEN_B D SAE ISO_B SATQB5 SACQB5 VDD 0
+ column_open_qb ropen=500k
xq200 BLQ2 BLBQ2 WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_FAR RWWL PCH_B TLOAD WEN WEN_B D SAE ISO_B SATQ2 SACQ2 VDD 0
+ column_open_q ropen=200k
xqb200 BLQB2 BLBQB2 WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_FAR RWWL PCH_B TLOAD WEN WEN_B D SAE ISO_B SATQB2 SACQB2 VDD 0
+ column_open_qb ropen=200k

* RWL LOAD
* The other 12 columns' reference cells load RWL and RWWL. Their bitlines sit at VDD.
* They share one bias, so one copy with every device at m = 12 stands for them.
xload VDD VDD RWL RWWL VDD 0 refcell_row_load copies=12

.csparam vddval = {vdd}
.csparam code = {k}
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
save BLQ5 BLBQB5 WL0 xq500.xcell0.q xq500.xcell0.qb xqb500.xcell0.q xqb500.xcell0.qb
+ xq200.xcell0.q xq200.xcell0.qb xqb200.xcell0.q xqb200.xcell0.qb
tran 20p $&tendval 0 2n
let np = length(time)
echo time_points = $&np
echo code = $&code

* BITLINE AT STRESS
meas tran stress_bl0 find v(blq5) at=$&stress0
meas tran stress_bl1 find v(blbqb5) at=$&stress1

* STRESS WIDTH
* Word line of the first stress cycle above VDD/2, as timed by the stress path.
let stress_half = vddval/2
meas tran stress_width trig v(wl0) val=$&stress_half rise=1 td=$&stress0 targ v(wl0) val=$&stress_half fall=1 td=$&stress0
let stress_ns = 1e9*stress_width
echo stress_ns = $&stress_ns

* FLIPS
* Each open counts once if it flips in either background.
let flips_void = 0
let flips_vdd = vddval
foreach cell q500 qb500 q200 qb200
  let flips_q = v(x{$cell}.xcell0.q)
  let flips_qb = v(x{$cell}.xcell0.qb)
  let flips_data = 1
  let flips_written_at = written0
  let flips_end_at = end0
.include benches/wlpt_flip.sp
  let flipped_{$cell} = flips_flipped
  let flips_q = v(x{$cell}.xcell0.q)
  let flips_qb = v(x{$cell}.xcell0.qb)
  let flips_data = 0
  let flips_written_at = written1
  let flips_end_at = end1
.include benches/wlpt_flip.sp
  let flipped_{$cell} = max(flipped_{$cell}, flips_flipped)
end

if flips_void eq 0
  let open500k = min(flipped_q500, flipped_qb500)
  let open200k = min(flipped_q200, flipped_qb200)
  echo open500k_q_flips = $&flipped_q500
  echo open500k_qb_flips = $&flipped_qb500
  echo open200k_q_flips = $&flipped_q200
  echo open200k_qb_flips = $&flipped_qb200
  echo open500k_flips = $&open500k
  echo open200k_flips = $&open200k
  echo stress_bl0_v = $&stress_bl0
  echo stress_bl1_v = $&stress_bl1
else
  echo error: the screen of the opens could not be judged
end
.endc
.end
