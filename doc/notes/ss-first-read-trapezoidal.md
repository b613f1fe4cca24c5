# First read at ss flipped by the solver

At ss (-40 C, 1.62 V, res and cap high, schematic) the march on the whole macro read word 0
inverted in the first read of the second phase (16 bits), and every later read was right.
The macro deck used the trapezoidal rule at the default trtol (7) with a 0.2 ns maximum step.

A short deck with the same macro (write words 0, 1 and 15, then read word 0) gives the same
wrong read. Its waveforms rule out a circuit fault:

- Word 0 holds the right data, written in the first write after power-up.
- PCH_B is low from 95.2 to 111 ns, and BL0 and BLB0 are both back at VDD by 96.5 ns.
- WEN falls at 94 ns, WEN_B stays high through the read, and only WL0 opens.
- BL0 falls to 0 V while BLB0 stays at 1.66 V. When SAE crosses 0.6 V, SAT0 and SAC0 are at
  1.41 and 1.71 V, the right sign with 300 mV to spare.
- In the next time step (158 ps) both fall, SAC0 further than SAT0, and the latch runs to
  the wrong state.

The read fails in the same way when the write before it has the same data (words 0, 1 and
2 written, then word 0 read), so it does not return the previous write's data.

The solver crossed SAE in steps of about 150 ps, against a latch time constant of 50 to
130 ps. For a step longer than twice the time constant the trapezoidal rule no longer grows
the split but flips its sign at each step, so a resolving latch can land in either state.
Which read fails depends on where the steps fall, which is why only one read failed and why
the two-column copy passed. The latch jump at fs is the same effect (see the note on it).

The same loose error control also moves the timing. The slow ramps of the delay cells are
crossed in long steps, so go_late, SAE and DOUT shift with the step. For the read above:

| Integration | Time points | Read | CLK to SAE (ns) | CLK to DOUT0 (ns) |
|---|---|---|---|---|
| trap, trtol 7, 0.2 ns maximum step | 818 | wrong | | |
| trap, trtol 7, 0.1 ns | 1,405 | right | 2.388 | 2.898 |
| gear, trtol 7, 0.2 ns | 1,025 | right | 2.324 | 2.815 |
| trap, trtol 7, 0.05 ns | 2,691 | right | 2.174 | 2.671 |
| gear, trtol 1, 2 ns | 1,532 | right | 2.162 | 2.643 |
| trap, trtol 1, 2 ns | 1,034 | right | 2.154 | 2.633 |
| trap, trtol 7, 0.02 ns (reference) | 6,585 | right | 2.144 | 2.626 |

The macro deck now runs the trapezoidal rule at trtol=1 with the usual 2 ns maximum step,
as the steps deck does for the pulse width. The error control then shortens the steps where
the latch regenerates and where the delay cells ramp, and leaves them long elsewhere. No
circuit was changed.

Note that ISO_B leads SAE by only about 45 ps at half supply at ss in the 16-column macro
(the sense bench, with one column, has sharper edges). In the converged runs the low sense
node is isolated before the tail switch conducts, so this is margin, not a failure.

![Write of word 15 and read of word 0 at ss](ss-first-read.png)
