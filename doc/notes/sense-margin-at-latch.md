# Sense margin referred to the bitline at the latch

The sense bench (benches/sense.sp) reads row 0, which holds 0, and then row 1, which holds 1,
in the control block's own self-timed cycle. The replica column times SAE and isolation, the
real word-line drivers open the rows, and the column is the extracted one. The rows
sense_margin_read0 and sense_margin_read1 take margin0_mv and margin1_mv at ss over 40 samples
(mean - 3 sigma, at least 20 mV).

## Old definition

The margin used to be the bitline split at SAE less an offset. The offset came from an 8-step
bisection on a static bitline difference, driven by bench sources with the clock stopped. This
overstated the margin. The isolation PMOS (W 0.84 um, L 0.25 um) into about 10 fF of sense node
passes only about a third of a fast bitline split, so a static offset is not the bitline split
at which the read fails. At ss a bitline split of 0.79 to 1.23 V was 222 to 329 mV across SAT
and SAC.

## Failing split

The bench now holds a copy of the cell's read path on the bitline that the read keeps high.
It is the access NMOS (W 0.63 um, L 0.18 um) and the pull-down NMOS (W 1.26 um, L 0.15 um) of
xschem/bitcell.sch, with the same models and junction areas and the pull-down's gate on VDD.
Copy 0 sits on BLB under WL0 for the read of 0, and copy 1 on BL under WL1 for the read of 1.
Their instance multiplier m is the search variable. As m grows, the high side falls as well,
and the read finally comes out wrong.

- The plain read runs first (22 ns, both cycles) with the copies at m = 1e-6. It gives the
  split at SAE, the split across SAT and SAC at SAE, the lowest bitline and the read data.
- The search (benches/sense_margin.inc) bisects m0 in the read of 0 and then m1 in the read of
  1, 8 steps each over m = 0.2 to 4.0. Every step is a transient of the real read timing that
  stops 0.2 ns after SAE falls in the read being searched, so the read of 0 stops at about
  6.8 ns and the read of 1 at about 16.8 ns. The other copy stays at m = 1e-6.
- A step is judged by the latch as SAE falls, which ends the sensing window. The read passes
  if the sense node on the low bitline's side is the lower one, and the latch has settled if
  SAT and SAC are more than half the supply apart.
- The failing split is the read-oriented bitline split at SAE, averaged over the last passing
  and the first failing step. The margin is the plain read's split at SAE less the failing
  split. The split across SAT and SAC at those two steps is averaged in the same way.

No figure is printed unless both plain reads returned their data, each read passed at some
step of its search, and every step was measured and settled. A read that passed at every step
is given the lowest split it passed at as its failing split, so its margin is a lower bound,
and the bench prints a line saying so.

| Printed figure | Meaning |
|---|---|
| split0_mv, split1_mv | bitline split at SAE in the plain read |
| node_split0_mv, node_split1_mv | split across SAT and SAC at SAE in the plain read |
| fail_split0_mv, fail_split1_mv | bitline split at SAE at which the read fails |
| fail_node_split0_mv, fail_node_split1_mv | split across SAT and SAC at SAE at that point |
| margin0_mv, margin1_mv | split less failing split |
| bl_min_mv | lowest bitline in the two plain reads |

tests/sense_margin_test.tcl runs the search on a comparator of known offset
(tests/cases/sense_margin_*.sp) and checks both reads' failing splits and node splits to within
half the last step. Missing, short, undecided and stuck inputs must give no figure.

## Results with the row closed at SAE

Since isolation closes just ahead of SAE and the row closes at SAE (row-close-at-sae.md), the
split at SAE is larger and the sense nodes are cut off from the bitlines before the latch
fires. The CI run on 45f7aef (sense bench at ss, 40 samples, extracted column, schematic
control and replica, one buf_16 on PCH_B) gave:

| Figure | Read of 0 | Read of 1 |
|---|---|---|
| margin, mean - 3 sigma (the row) | 361.3 mV | 371.3 mV |
| margin, least sample | 715.7 mV | 653.5 mV |
| split at SAE, plain read | 918 to 1372 mV | 949 to 1383 mV |
| split across SAT and SAC at SAE, plain read | 200 to 342 mV | 199 to 325 mV |
| failing split, mean and sigma | -20.0 mV, 257.7 mV | -39.8 mV, 261.6 mV |
| failing split, range | -809 to 302 mV | -855 to 566 mV |
| split across SAT and SAC at the failing split, mean and sigma | 1.2 mV, 18.3 mV | -1.9 mV, 18.2 mV |
| m at the boundary | 0.62 to 2.82 | 0.53 to 2.48 |
| lowest bitline in the two reads | -54.1 to 58.9 mV | |

Every read of that run failed within the search's range. The boundary reaches m = 2.8, above
the old range's top of 2.0, and the failing split spreads about twice as widely as before the
change, while the split across SAT and SAC at the failing point barely widened (sigma 18 against
13.5 mV). Once both bitlines have fallen well below the sense nodes, the isolation PMOS devices
are saturated and discharge both nodes alike, whatever the bitlines do, so a large copy parts
the nodes only a little further. The rows stay met with more than 340 mV to spare.

An earlier `signoff sim` of the same bench at ss over 40 samples, on the same circuits but with
two buf_16 on PCH_B (`-j 3`), first with the old range of 0.2 to 2.0, gave no figure for sample
1: its read of 0 passed at every step. Rerun with the range of 0.2 to 4.0, that read still
passed at m = 3.985, where the high bitline was 981 mV below the low one at SAE while SAT and
SAC differed by only 12 mV the wrong way, and the latch, whose own offset leans towards 0 in that
sample, read 0. Its margin of 2292 mV was the lower bound, and the rows read 397.8 and 629.3 mV.
Sample 1 of the CI run has another split at SAE (1215 against 1311 mV) and failed at m = 0.82.
We have not checked whether `signoff run` and `signoff sim` draw the same samples or whether the
PCH_B driver moved it.

The 40 samples of the `signoff sim` run took 55.7 min of user time at -j 3 on a machine running
seven other ngspice jobs, about 84 s a sample, and held 0.58 GB at most. The plain read takes
about 490 time points and the search up to 3,910.

## Results before the row closed at SAE

Signoff sim of the sense bench at ss, 40 samples, extracted column, schematic control and
replica (`signoff sim signoff/fenmark.toml sense --corner ss -j 2`), search over m = 0.2 to
2.0 in 7 steps:

| Figure | Read of 0 | Read of 1 |
|---|---|---|
| margin, mean - 3 sigma (the row) | 485.4 mV | 558.5 mV |
| margin, least sample | 716.1 mV | 692.3 mV |
| split at SAE, plain read | 772 to 1233 mV | 782 to 1172 mV |
| split across SAT and SAC at SAE, plain read | 211 to 342 mV | 231 to 332 mV |
| failing split, mean and sigma | -14.7 mV, 122.8 mV | -32.4 mV, 125.1 mV |
| failing split, range | -365 to 193 mV | -325 to 272 mV |
| split across SAT and SAC at the failing split, mean and sigma | 2.2 mV, 13.5 mV | -2.7 mV, 13.5 mV |
| m at the boundary | 0.70 to 1.53 | 0.70 to 1.49 |
| last step of the search | 7.1 to 15.3 mV | 7.4 to 17.0 mV |

Both rows stay met. Under the old definition, 40 samples at ss gave 665 and 689 mV (signoff sim
of the sense bench on 8e97961), so the new margins are lower by about 180 and 130 mV at 3 sigma,
mostly through the spread of the failing split.

Signoff sim of the sense bench without mismatch (`--samples 0`), extracted column, schematic
control and replica:

| Figure | ss, read of 0 | ss, read of 1 | tt, read of 0 | tt, read of 1 |
|---|---|---|---|---|
| margin | 975.1 mV | 932.3 mV | 920.3 mV | 842.0 mV |
| split at SAE | 957.5 mV | 918.7 mV | 904.0 mV | 830.6 mV |
| failing split | -17.5 mV | -13.5 mV | -16.3 mV | -11.4 mV |
| split across SAT and SAC at SAE | 262.8 mV | 259.4 mV | 376.1 mV | 358.6 mV |
| the same at the failing split | -0.9 mV | 0.5 mV | -1.7 mV | -0.4 mV |

At ss without mismatch the old bench gave margins of 945.1 and 919.2 mV.

The failing split spreads nine times as widely as the split across SAT and SAC at that point,
and it follows the copy's multiplier at the boundary (correlation -0.91 reading 0 and -0.87
reading 1). Where the copy must be large to make the read fail, the high bitline is well below
the low one at SAE (by up to 365 mV), while SAT and SAC differ by 33 mV at most. The copy's own
mismatch is sampled with the rest of the bench, so part of this spread belongs to the copy and
not to the sense path. We have not separated the two.

## Cost

Time points at ss without mismatch are 480 for the plain read and 3,785 for the search (7
steps of the read of 0 at about 6.8 ns and 7 of the read of 1 at about 16.8 ns), against 492
and 2,160 for the old read and offset search.

CPU time was measured with /usr/bin/time around ngspice on the ss decks without mismatch, the
old and the new bench side by side on the shared machine. The new bench took 65.3 s against
33.2 s, and 61.2 s against 30.7 s in a second pair, so a sample costs about 2.0 times as much as
before. On a quieter machine the old bench took 14.2 s. The 40 samples took 28 min 44 s of user
time in signoff sim at -j 2, about 43 s a sample. Peak resident memory is 0.50 GB for both
benches, most of it the kit's models.

## Problems found on the way

- With the copies at m = 0 the plain read took 20 s of analysis instead of 4 s. With a 1 Mohm
  resistor from a copy's inner node to VSS the operating point still took about 850 more
  iterations (3,030 in all against 2,194). The plain read now runs the copies at m = 1e-6,
  which gives exactly the iteration count of a deck without them.
- ngspice's reset drops the save list, so every search step saved all nodes of the column. The
  search now gives the save list again after each reset.
- The first cut searched both reads in one transient. The idle copy still loads the other
  read's low bitline with its junctions: with m1 = 0.924 at ss without mismatch, m0 = 2.0
  against 0.2 moved the read of 1's split at SAE from -3 to -25 mV and turned it into a
  failure, and precharge left BLB 1.9 mV lower before the second read. The failing splits
  barely moved (-17.6 and -13.6 mV against -17.5 and -13.5 mV now), but the boundary in m did.
  Each read is now searched in its own transients with the other copy at m = 1e-6, at about
  40 % more search time points.
- The first range, m = 0.4 to 1.6, held every boundary of the 40 samples (0.70 to 1.50, sigma
  0.19), but only about 3 sigma from its top. A sample outside the range voids the run, so the
  range was widened to 0.2 to 2.0, and the last step grew from 5 to 14 mV to 7 to 17 mV.
- Without the offset search's bench sources and the timer's 1 ohm links, the plain split at ss
  without mismatch moved from 945.4 to 957.5 mV, with WL0 opening 6 ps and SAE 7.6 ps later.
  None of the removed parts lies on the word-line path, and the low bitline falls about 4 V/ns
  at a 50 ps maximum step, so we put this down to the time step.
