Sense offset search on a comparator of known behaviour (stuck)
.param search = 0 diff = 0 vdd = 1.8 off = 0.5 decided = 1
.csparam tdecide = 2n
vbl bl 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd - max(diff, 0)})
vblb blb 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd - max(-diff, 0)})
rbl bl 0 1k
rblb blb 0 1k
* SAT falls when BLB - BL exceeds the offset; an undecided comparator stays near mid-supply.
bsat sat 0 v = {decided} ? ((v(blb) - v(bl) > {off}) ? 0 : {vdd}) : ((v(blb) - v(bl) > {off}) ? 0.85 : 0.95)
bsac sac 0 v = {decided} ? ((v(blb) - v(bl) > {off}) ? {vdd} : 0) : ((v(blb) - v(bl) > {off}) ? 0.95 : 0.85)
.control
setplot const
let half = 0.9
.include benches/sense_search.inc
if seen0 and seen1 and settled
  let offset_mv = 1000*offset
  echo "offset_mv = $&offset_mv"
else
  echo "no figure"
end
.endc
.end
