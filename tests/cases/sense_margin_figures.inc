setplot const
let half = 0.9
let tstop = vector(2)*0
let tstop[0] = stop0
let tstop[1] = stop1
.include benches/sense_margin.inc
if searched and settled and complete
  let fail0_mv = 1000*edge_split[0]
  let fail1_mv = 1000*edge_split[1]
  let node0_mv = 1000*edge_node[0]
  let node1_mv = 1000*edge_node[1]
  echo "fail0_mv = $&fail0_mv"
  echo "fail1_mv = $&fail1_mv"
  echo "node0_mv = $&node0_mv"
  echo "node1_mv = $&node1_mv"
else
  echo "no figure"
end
