* Read margin search, included in the .control block of a deck after its plain read.
* The deck gives two bench leaks, one on BLB in the read of 0 and one on BL in the read of 1,
* set by the parameters vs0 and vs1 (off at vsupply, stronger as they fall), the nodes bl,
* blb, sat and sac, and in the const plot half, vsupply, and from the plain read split0,
* split1, t_sae0, t_sae1 (SAE rises) and t_end0, t_end1 (SAE falls).
* Both polarities are searched in the same transients: each step is a fresh run of the same
* mismatch sample with one setting for each read. It leaves found0, found1, fail_split0 and
* fail_split1 in the const plot.

* BRACKET
* The plain read is the passing end (vsupply). The first step runs the failing end, -0.3 V,
* where the leak draws more than the cell; a read that still comes out right there leaves
* found at 0 and voids the figure.
setplot const
let found0 = 0
let found1 = 0
let fail_split0 = 0
let fail_split1 = 0
let pass0 = vsupply
let pass1 = vsupply
let fail0 = -0.3
let fail1 = -0.3
let try0 = fail0
let try1 = fail1
let broken = 0
let points = 0
let step = 0

* DECISION TIMES
* The latch is read 1 ns after SAE rises (a latch within a millivolt of its trip point takes
* about 0.9 ns at ss), or just before SAE falls if that comes first.
let tcheck_a = min(t_sae0 + 1e-9, t_end0 - 0.1e-9)
let tcheck_b = min(t_sae1 + 1e-9, t_end1 - 0.1e-9)
let ready = split0 gt 0 and split1 gt 0 and tcheck_a gt t_sae0 and tcheck_b gt t_sae1
let tstop = tcheck_b + 0.05e-9

* BISECTION
* A read counts as right only if its latch has resolved to the right side by half the supply
* at the decision time; a wrong or an unresolved latch is a failed read.
while ready and step lt 8
  alterparam vs0 = $&try0
  alterparam vs1 = $&try1
  reset
  tran 10p $&tstop 0 50p
  let points = points + length(time)
  let measured = 0
  meas tran sat_a find v(sat) at=$&tcheck_a
  meas tran sac_a find v(sac) at=$&tcheck_a
  meas tran sat_b find v(sat) at=$&tcheck_b
  meas tran sac_b find v(sac) at=$&tcheck_b
  meas tran bl_a find v(bl) at=$&t_sae0
  meas tran blb_a find v(blb) at=$&t_sae0
  meas tran bl_b find v(bl) at=$&t_sae1
  meas tran blb_b find v(blb) at=$&t_sae1
  let measured = 1 + 0*(sat_a + sac_a + sat_b + sac_b + bl_a + blb_a + bl_b + blb_b)
  if measured
    if sac_a - sat_a gt half
      let pass0 = try0
    else
      let fail0 = try0
      let found0 = 1
      let fail_split0 = blb_a - bl_a
    end
    if sat_b - sac_b gt half
      let pass1 = try1
    else
      let fail1 = try1
      let found1 = 1
      let fail_split1 = bl_b - blb_b
    end
  else
    let broken = 1
  end
  let try0 = (pass0 + fail0)/2
  let try1 = (pass1 + fail1)/2
  let step = step + 1
end
echo "sense search transient points $&points over $&step steps"
if broken or step lt 8
  let found0 = 0
  let found1 = 0
end
