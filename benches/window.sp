Fenmark screen window: stepped-bitline level below which a healthy cell flips in a stress cycle

.include spice/stress.spice
.include benches/window_stimulus.sp
.param data=1 vtrial=0

* COLUMN
* The unselected word lines are held low by their drivers.
xcol BL BLB WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL 0 PCH_B PCH_B TLOAD WEN WEN_B D SAE ISO_B SAT SAC VDD 0 column
xsetbl BL LEV_BL SET SET_B 0 VDD level_gate
xsetblb BLB LEV_BLB SET SET_B 0 VDD level_gate

.csparam vddval = {vdd}

.control
save BL BLB WL0 xcol.xcell0.q xcol.xcell0.qb
set search_void = 0
set search_count = 8
set search_q = xcol.xcell0.q
set search_qb = xcol.xcell0.qb

* BACKGROUND 1
set search_data = 1
set search_bl = bl
.include benches/window_search.sp
set edge1 = "$search_edge"
let half = vddval/2
meas tran stress_width trig v(wl0) val=$&half rise=1 td=$&tstressval targ v(wl0) val=$&half fall=1 td=$&tstressval
let stress_ns = 1e9*stress_width
set stress_ns = "$&stress_ns"

* BACKGROUND 0
set search_data = 0
set search_bl = blb
.include benches/window_search.sp
set edge0 = "$search_edge"

if $search_void eq 0
  let vh = max($edge1, $edge0)
  echo vh_q_v = $edge1
  echo vh_qb_v = $edge0
  echo vh_v = $&vh
  echo stress_ns = $stress_ns
else
  echo error: the healthy cell's flip level could not be found
end
.endc
.end
