Fenmark screen window: stepped-bitline level below which a 500 kohm pull-up open flips in a stress cycle

.include spice/stress.spice
.include build/netlist/bitcell_open_q.spice
.include build/netlist/bitcell_open_qb.spice
.include benches/column_open.sp
.include benches/window_stimulus.sp
.param data=1 vtrial=0

* COLUMNS
* Word 0 holds a 500 kohm open on the Q-side pull-up in one column and on the QB side in the
* other. The unselected word lines are held low by their drivers.
xq BLQ BLBQ WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL 0 PCH_B TLOAD WEN WEN_B D SAE ISO_B SATQ SACQ VDD 0
+ column_open_q ropen=500k
xqb BLQB BLBQB WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL 0 PCH_B TLOAD WEN WEN_B D SAE ISO_B SATQB SACQB VDD 0
+ column_open_qb ropen=500k
xsetq BLQ LEV_BL SET SET_B 0 VDD level_gate
xsetqb BLBQ LEV_BLB SET SET_B 0 VDD level_gate
xsetqbl BLQB LEV_BL SET SET_B 0 VDD level_gate
xsetqbb BLBQB LEV_BLB SET SET_B 0 VDD level_gate

.csparam vddval = {vdd}

.control
save BLQ BLBQB WL0 xq.xcell0.q xq.xcell0.qb xqb.xcell0.q xqb.xcell0.qb
set search_void = 0
set search_count = 8

* Q-SIDE OPEN, BACKGROUND 1
set search_data = 1
set search_bl = blq
set search_q = xq.xcell0.q
set search_qb = xq.xcell0.qb
.include benches/window_search.sp
set edge_q = "$search_edge"

* QB-SIDE OPEN, BACKGROUND 0
set search_data = 0
set search_bl = blbqb
set search_q = xqb.xcell0.q
set search_qb = xqb.xcell0.qb
.include benches/window_search.sp
set edge_qb = "$search_edge"

if $search_void eq 0
  let vd = min($edge_q, $edge_qb)
  echo vd_q_v = $edge_q
  echo vd_qb_v = $edge_qb
  echo vd_v = $&vd
else
  echo error: the flip level of the opens could not be found
end
.endc
.end
