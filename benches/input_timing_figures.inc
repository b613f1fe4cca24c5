* FIGURES
* The worst case over this deck's searches, printed only when every one found its edge.
if complete
  let setup_ns = 1e9*worst_setup
  let hold_ns = 1e9*worst_hold
  echo "setup_ns = $&setup_ns"
  echo "hold_ns = $&hold_ns"
else
  echo "error: a search saw one outcome only"
end
