Fenmark quasi-static flip levels: healthy cell, 500 kohm pull-up open, open pull-up
.include build/netlist/bitcell_open_q.spice
.csparam vsupply = {vdd}

* The open cell flips slowly, and its level creeps up as the ramp slows. A 10 ms ramp moves it
* by 13 mV and the other two by under 1 mV (tt, 1.62 V). The solver takes about 1,000 points.
.param tramp = 1m
.csparam tend = {20n + tramp}
.csparam tmax = {tramp/1000}

* Trapezoidal integration rings across a flip at these long steps, and the open cell then
* crosses back and forth (2 of 40 samples of the first-cut cell at sf, 1.80 V). Gear does not.
.option method=gear

* BIAS
* BLB is low at the operating point, which writes Q = 1. BLB then rises, and the Q-side
* bitlines fall to 0 with WL high.
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl_drive 0 {vdd}
vbl bl_drive 0 pwl(0 {vdd} 20n {vdd} {20n + tramp} 0)
vblb blb_drive 0 pwl(0 0 5n 0 6n {vdd})

* HEALTHY CELL
rwlh wl_drive wlh 50
rblh bl_drive blh 50
rblbh blb_drive blbh 50
xhealthy blh blbh wlh vdd vss bitcell

* 500 KOHM OPEN
rwld wl_drive wld 50
rbld bl_drive bld 50
rblbd blb_drive blbd 50
xdefect bld blbd wld vdd vss bitcell_open_q ropen=500k

* OPEN PULL-UP
* 1 Gohm passes under 2 nA. A larger value leaves the pull-up's source floating and upsets the
* solver.
rwlf wl_drive wlf 50
rblf bl_drive blf 50
rblbf blb_drive blbf 50
xopen blf blbf wlf vdd vss bitcell_open_q ropen=1e9

.control
save blh bld blf xhealthy.q xhealthy.qb xdefect.q xdefect.qb xopen.q xopen.qb
tran 1n $&tend 0 $&tmax
let np = length(time)
echo time_points = $&np

* FLIP LEVELS
let level_void = 0
let level_bl = v(blh)
let level_split = v(xhealthy.q) - v(xhealthy.qb)
.include benches/flip_level.inc
let vh = level_v

let level_bl = v(bld)
let level_split = v(xdefect.q) - v(xdefect.qb)
.include benches/flip_level.inc
let vd = level_v

let level_bl = v(blf)
let level_split = v(xopen.q) - v(xopen.qb)
.include benches/flip_level.inc
let vflip = level_v

if level_void eq 0
  let window = vd - vh
  echo vh_v = $&vh
  echo vd_v = $&vd
  echo vflip_v = $&vflip
  echo window_v = $&window
else
  echo error: a flip level could not be measured
end
.endc
.end
