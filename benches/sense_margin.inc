* FAILING SPLIT SEARCH
* Bisection on the multiplier of the bench copy of the cell's read path, first m0 in the read of
* 0 and then m1 in the read of 1, each step a transient that ends at that read's stop time in
* tstop. The other copy stays at mplain: its junctions alone, at m = 2, move the other read's
* split at SAE by about 20 mV. Results are kept in the const plot because every step destroys
* the plots of the step before, and the save list is given again because reset drops it.
setplot const
* At ss the boundary lay between m = 0.59 and 1.73 in 39 of 40 samples. Past m = 2 both
* bitlines fall below the isolation devices' reach and the sense nodes hardly part, so in a
* sample whose latch leans towards the right data a read may not fail at any split. Eight steps
* over 0.2 to 4.0 resolve 7 to 18 mV of split.
let mlow = 0.2
let mhigh = 4.0
let steps = 8
let edge_split = vector(2)*0
let edge_node = vector(2)*0
let edge_m = vector(2)*0
let step_width = vector(2)*0
let bounded = vector(2)*0
let searched = 1
let settled = 1
let complete = 1
let points = 0
let read = 0

while read lt 2
  let lo = mlow
  let hi = mhigh
  let pass_split = 0
  let fail_split = 0
  let pass_node = 0
  let fail_node = 0
  let seen_pass = 0
  let seen_fail = 0
  let pick = read + 1
  let sign = 1 - 2*read
  let stop = tstop[read]
  let step = 0

  while step lt steps
    let mid = (lo + hi)/2
    if read eq 0
      alterparam m0 = $&mid
      alterparam m1 = $&mplain
    else
      alterparam m0 = $&mplain
      alterparam m1 = $&mid
    end
    reset
    destroy all
    save bl blb sat sac sae

    * Placeholders outside every supply range, so a step whose measures fail counts as
    * incomplete instead of keeping the step before's values.
    let step_split = 99
    let step_node = 99
    let gap = 99
    tran 10p $&stop 0 50p
    let points = points + length(time)

    * READ-ORIENTED SPLITS
    let bit_split = v(blb) - v(bl)
    let node_split = v(sac) - v(sat)
    meas tran sae_on when v(sae)=$&half rise=$&pick
    meas tran sae_off when v(sae)=$&half fall=$&pick
    meas tran bit find bit_split at=$&sae_on
    meas tran node find node_split at=$&sae_on
    meas tran latch find node_split at=$&sae_off
    let step_split = sign*bit
    let step_node = sign*node
    let gap = sign*latch
    if abs(step_split) gt 9 or abs(step_node) gt 9 or abs(gap) gt 9
      let complete = 0
    end

    * DECISION
    * The latch is read as SAE falls, the end of the sensing window in the real timing.
    if abs(gap) lt half
      let settled = 0
    end
    if gap gt 0
      let lo = mid
      let pass_split = step_split
      let pass_node = step_node
      let seen_pass = 1
    else
      let hi = mid
      let fail_split = step_split
      let fail_node = step_node
      let seen_fail = 1
    end
    let step = step + 1
  end

  * BOUNDARY
  * Splits at the last passing and the first failing step, averaged. A read that never failed
  * is given the lowest split it passed at, so its margin is a lower bound.
  let searched = searched and seen_pass
  if seen_fail
    let edge_split[read] = (pass_split + fail_split)/2
    let edge_node[read] = (pass_node + fail_node)/2
    let step_width[read] = pass_split - fail_split
  else
    let edge_split[read] = pass_split
    let edge_node[read] = pass_node
    let bounded[read] = 1
  end
  let edge_m[read] = (lo + hi)/2
  let read = read + 1
end

setplot const
echo "sense margin search transient points $&points over $&steps steps in each read"
