* Capture-edge search, included in the .control block of a deck once per search.
* The deck sets the string variables edge_param (the parameter that places the data edge) and
* probe (the node that must hold a 1 after the CLK edge), and the vectors tclk (the CLK edge),
* tcheck (how long after tclk the probe must be high), half, span and tstop. The data edge
* moves between tclk - span and tclk + span in 10 halvings, each a fresh transient. It leaves
* boundary (data edge less tclk at the change of outcome) and found (1 when the two ends
* disagree and the boundary lies inside them).
setplot const
let search_lo = -span
let search_hi = span
let search_points = 0
let found = 0
let boundary = 0
let search_step = 0
let search_end_lo = -1
let search_end_hi = -1
while search_step lt 12
  if search_step eq 0
    let search_at = search_lo
  else
    if search_step eq 1
      let search_at = search_hi
    else
      let search_at = (search_lo + search_hi)/2
    end
  end
  let search_time = tclk + search_at
  alterparam $edge_param = $&search_time
  reset
  tran 10p $&tstop 0 20p
  let search_points = search_points + length(time)
  let search_from = tclk
  let search_to = tclk + tcheck
  let search_high = -1
  meas tran search_high max v($probe) from=$&search_from to=$&search_to
  * The measure lands in the transient's plot, and only a variable carries it to const.
  let search_flag = search_high gt half
  set search_flag_value = "$&search_flag"
  setplot const
  let search_captured = $search_flag_value
  if search_step eq 0
    let search_end_lo = search_captured
  else
    if search_step eq 1
      let search_end_hi = search_captured
    else
      if search_captured eq search_end_lo
        let search_lo = search_at
      else
        let search_hi = search_at
      end
    end
  end
  let search_step = search_step + 1
end
if search_end_lo ne search_end_hi
  let found = 1
  let boundary = (search_lo + search_hi)/2
end
