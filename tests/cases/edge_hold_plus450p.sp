Capture-edge search on a flop of known behaviour (edge_hold_plus450p)
.param tclkp = 5n edge = 1
.csparam tclk = {tclkp}
vd d 0 pwl(0 1.8 {edge} 1.8 {edge + 10p} 0)
rd d 0 1k
* Data falls at edge; Q keeps the 1 when data fell at least 450 ps after the CLK edge.
bq q 0 v = (time > {tclkp}) && ({edge} >= {tclkp} + 0.45n) ? 1.8 : 0
.control
setplot const
let half = 0.9
let tcheck = 1n
let span = 1.5n
let tstop = 7n
set edge_param = edge
set probe = q
.include benches/edge_search.inc
if found
  let edge_ps = 1e12*boundary
  echo "edge_ps = $&edge_ps"
else
  echo "no figure"
end
.endc
.end
