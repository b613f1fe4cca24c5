# Flip levels from a DC sweep landed on the metastable point

The first flips bench swept the bitlines with a DC sweep, one sweep for all three cells. At tt,
1.62 V and 25 C every cell read a flip level near 1.62 V. Part way through the write phase one
point failed to converge from the previous one, ngspice solved it again from scratch, and every
cell came back on its metastable point (Q near 0.74 V) with BL and BLB both at VDD. A sweep of
each cell on its own got past that without signoff's `.spiceinit`, but with it the healthy cell
fell onto the metastable point at another point of the sweep.

The bench now ramps the bitlines in a transient. The cell with the open pull-up flips slowly,
and its level creeps up as the ramp slows (first-cut cell, tt, 1.62 V: 0.78 V at 0.1 us,
0.85 V at 0.5 us, 0.90 V at 2 us and 1.03 V at 1 ms, against 1.03 V from the DC sweep). The
healthy and 500 kohm cells move by under 20 mV over the same range. The ramp is 1 ms, which the
solver covers in about 1,000 points.

Two more traps came up on the way:
- A cell with an open pull-up holds Q close to the bitline before it flips, at VDD/2 at 1.98 V,
  so Q crossed VDD/2 several times in 6 of 40 samples at ss. The flip is taken where Q - QB
  first falls through 0.
- With trapezoidal integration the long steps ring across a flip, and the open cell crossed
  back in 2 of 40 samples at sf, 1.80 V. The deck uses Gear.
