Capture-edge search on a flop of known behaviour (edge_setup_300p)
.param tclkp = 5n edge = 1
.csparam tclk = {tclkp}
vd d 0 pwl(0 0 {edge} 0 {edge + 10p} 1.8)
rd d 0 1k
* Data rises at edge; Q takes 1 when data rose at least 300 ps before the CLK edge.
bq q 0 v = (time > {tclkp}) && ({edge} <= {tclkp} - 0.3n) ? 1.8 : 0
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
