Fenmark model parameters: flip levels of the replica cell and of a healthy cell
.csparam vddval = {vdd}

* Both ramps last 1 ms, so the flips are quasi-static. Gear integration keeps the long steps
* from ringing across a flip.
.param tramp=1m
.csparam tend = {20n + tramp}
.csparam tmax = {tramp/1000}
.option method=gear

vvdd VDD 0 {vdd}
vhigh high_src 0 {vdd}

* REPLICA CELL
* The pulse timer, reset while RWL is low, then with RWL held high and CR, an inner net, ramped
* down from VDD.
vrwl rwl_src 0 pwl(0 0 5n 0 {5n + 100p} {vdd})
rrwl rwl_src RWL_FLIP 50
xtimer RWL_FLIP DONE_FLIP VDD 0 pulse_timer
vcr xtimer.cr 0 pwl(0 {vdd} 20n {vdd} {20n + tramp} 0)

* HEALTHY CELL
* BLB is low at the operating point, which writes Q = 1, then rises before BL falls.
vbl bl_src 0 pwl(0 {vdd} 20n {vdd} {20n + tramp} 0)
vblb blb_src 0 pwl(0 0 5n 0 6n {vdd})
rbl bl_src BLH 50
rblb blb_src BLBH 50
rwl high_src WLH 50
xhealthy BLH BLBH WLH VDD 0 bitcell

.control
save xtimer.cr xtimer.q xtimer.qb BLH xhealthy.q xhealthy.qb
tran 1n $&tend 0 $&tmax
let level_void = 0

let level_bl = v(xtimer.cr)
let level_split = v(xtimer.q) - v(xtimer.qb)
.include benches/flip_level.inc
let vflip = level_v

let level_bl = v(blh)
let level_split = v(xhealthy.q) - v(xhealthy.qb)
.include benches/flip_level.inc
let vh = level_v

if level_void eq 0
  echo vflip = $&vflip
  echo vh = $&vh
else
  echo error: a flip level could not be measured
end
.endc
.end
