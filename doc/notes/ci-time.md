# CI time over its aim

CI must finish within 30 minutes on 8 cores and 120 core-minutes in all, so that a machine with
two cores still lands. On the schematic column a clean-clone run took 40 to 47 minutes on 8
cores and 310 to 351 core-minutes of user time. The first run with the extracted column and the
replica sense timing (commit e85866d) took 50 minutes and 391 core-minutes. Summed
wall times of its runs were macro 187 minutes (5 runs, 34 to 41 minutes each), screen 148 (400
runs), wlpt 24, sense 17, defect 8, steps 7 and snm 2. The extraction's coupling capacitors,
about 580 a column, made each macro run half again as long.

Both long poles come from decks that had to be made more accurate, not larger:
- The macro deck now sets trtol=1 at a 2 ns maximum step. At the default trtol the
  trapezoidal rule flipped a resolving sense latch at ss and moved the access time by 0.2 ns
  (doc/notes/ss-first-read-trapezoidal.md). A run now takes 11,500 to 13,100 time points and
  19 to 27 minutes of one core, against 9,600 points and 13 minutes before.
- The screen deck now runs at the steps deck's trtol=0.6, which the replica cell of the pulse
  timer needs. At trtol=2 the bitline after 15 pulses read 55 mV high at tt. A run takes about
  5,300 time points, 20 to 30 s.

Attempts so far:
1. Solver options on a 230 ns window of the macro at tt (1,524 points and 128 s as the
   baseline): Gear at 2 ns (160 s), Gear at 0.2 ns (167 s), KLU (did not finish in 8 minutes),
   bypass=1 and itl4=30 (no change), chgtol 1e-13 (82 s, but SAE came 0.66 ns early at ss) and
   chgtol 1e-12 (56 s, the latch never resolved). None kept accuracy at a lower cost. The
   subcircuit expansion that was thought to take four minutes takes about 13 s of a run.
2. Solver options on the screen deck at tt: trtol=2 with a 0.5 ns step (4,504 points, wrong
   level), trtol=0.6 with 0.5 ns (7,448 points), trtol=0.6 with 2 ns (6,911 points, kept), Gear
   at trtol=2 (6,781 points, level 4 mV off) and trtol=0.3 (9,297 points, the reference).

3. The RWL load of the column benches. The screen, defect and steps decks carried the other
   columns' reference cells as 12 to 15 separate instances, 150 of the screen deck's 431
   devices. They sit at one bias, so scripts/row_load.tcl now writes one copy of the reference
   cell netlist with every device at m = copies (and the kit's mult = copies, so its mismatch is
   that of the sum). One screen run at tt, 1.80 V, no mismatch, plain ngspice on one thread:
   24.4 s and 5,389 points before, 16.7 s and 5,379 points after, bitline at stress 0.768984 V
   against 0.769001 V. The steps bench at tt (signoff sim) gave the same step figures within
   0.003 % of VDD, and the defect bench at tt still flips all four opens.

4. One pass for both backgrounds in the screen deck, with two columns (column A screening a 1,
   column B a 0) in place of two passes of one column. On the extracted column at tt, 1.80 V:
   2,740 points against 5,398, but 23.4 s against 23.2 s of one thread, because the second
   column doubles the cost of a point. The figures agreed (bitline at stress 0.8490 and
   0.8507 V against 0.8491 and 0.8523 V). The two-pass deck was kept.

Attempt 3 cut the screen's share by about a third on the schematic column (195 to about 135
minutes by estimate from single runs); in the CI run with the extracted column the screen took
148 minutes. The five macro runs alone now take about 187 core-minutes, more than the whole aim,
and the march, its corners and the macro's devices are what the rows ask for. The aim of 120
core-minutes is out of reach without dropping a row or a corner, so the item stays in
signoff/pending as ci_two_cores with its best figure (40 minutes and 310 core-minutes on the
schematic column, 50 minutes and 391 core-minutes with the extracted one).

The model, logic and flow benches and their two planted faults added about 15 core-minutes. Two
clean-clone CI runs with them, on the same sources as commit 265bc99, took 50 and 59 minutes on
8 cores and 362 and 434 core-minutes: macro 158 minutes of summed wall time (5 runs, 29 to 34
minutes each), screen 144, wlpt 18, sense 12, defect 10, model 8, steps 6, flow 2, snm 2 and
logic under 1, with 4 minutes of planted faults.

The clean-clone run on commit 40323d0 (the pulse timer's wider DONE_B pull-down and the code
table taken again) took 56 minutes and 405 core-minutes: macro 180 minutes of summed wall time
(5 runs, 33 to 40 minutes each), screen 152, wlpt 22, sense 15, defect 9, model 9, steps 7,
flow 2, snm 2 and logic under 1, with 5 minutes of planted faults. The pulse timer change does
not touch the macro's march, so the spread between these runs is the machine's, not the decks'.

A fifth look, on commit 265bc99, profiled one screen run at tt, 1.62 V in plain ngspice on one
thread (`rusage all`): 24.6 s of analysis, of which 18.5 s is device evaluation, 2.9 s matrix
factoring and 1.3 s solving, over 7,576 time points of which 1,876 were rejected (31,465
iterations). abstol=1e-10, vntol=1e-5, itl4=6 and xmu=0.3 left the iterations within 3 % and
the time within the run-to-run spread; Gear at trtol=0.6 and at trtol=1 took more points (7,822
and 6,575) and more time. The cost sits in the BSIM4 evaluations of the kit's devices, so the
screen's share can only shrink with fewer devices or fewer time points, and neither is open
without dropping part of the column or of the screening sequence that the rows hold.

With at most five fenmark runs together (the memory limit, 2.75 GB a macro-sized run), the
clean-clone run on commit ddddbf1 took 106 minutes and 491 core-minutes: the five macro runs
41 to 51 minutes each, then wlpt, then the 400 screen runs on five cores. Memory stayed at or
under 13.5 GB at every 20 s sample. This leaves about 14 minutes of CI's 120.

The clean-clone run on commit 45f7aef (the read path as built, with the sense margin searched in
the real read timing) took 117 minutes and 531 core-minutes: the five macro runs 41 to 51
minutes each, wlpt 36 minutes, the 40 sense samples 46 minutes summed (29 before the search),
the 400 screen runs 166 minutes summed on five cores, and the planted faults 8.5 minutes. The
machine's used memory was at most 14.5 GB at any 20 s sample. This leaves only 3 minutes of
CI's 120, so the next change that adds simulation must take time out elsewhere first.

The clean-clone run on commit 6725c5b (the supply-current repair) overran CI's 120 minutes. On
this machine the five macro runs took 70 to 85 minutes each, against 41 to 51 on 45f7aef, with
2 % more time points; wlpt began at 69 minutes and ended at 130, and the screen runs were still
going at 146 minutes, when the run was stopped. The first 200 ns of the macro deck at tt alone took 327 s
(`rusage all`: 1,464 accepted and 472 rejected time points, 8,811 iterations; load 162 s,
factoring 98 s, solving 37 s; 19,855 equations). Beside four other runs the same window took
374 s.

6. KLU in place of Sparse 1.3. On that window alone KLU took 199 s (factoring 21 s), and beside
   six other runs 277 s. Over the whole march it did not keep the solution's path: at tt 13,883
   time points against 12,039, at ss 13,802 against 12,496 (and 10,611 Newton iterations
   against 8,811 in the first 200 ns), and each run took about an hour beside one to five other
   runs. Access (1.4282 against 1.4270 ns at tt, 2.2642 against 2.2643 at ss) and errors (0)
   held, and the supply current moved by 0.1 %.
   On the steps deck at tt the bitline after the replica's flip moved from 31.77 to 30.97 % of
   VDD, a figure that moves with the linear solver. On the screen deck (tt, 1.62 V, one sample)
   it took 19.3 s against 22.6 s with the same iterations, time points and figures, and on the
   sense deck (ss, one sample) 64 s against 75 s with margins within 0.05 mV. KLU was left out of
   every deck: where it is safe it saves a few minutes of CI, and where it moves a figure each
   deck would need its own check.
7. Transparent huge pages. A macro run's 2.8 GB is mostly the kit's binned models, one copy for
   each device instance (0.75 MB a kit nfet in a deck of 200 of them; the device's subcircuit
   holds 48 binned models), spread over 4 kB pages, so its loads miss the TLB. With
   GLIBC_TUNABLES=glibc.malloc.hugetlb=1, glibc's malloc asks for huge pages (the kernel offers
   them on request, `madvise`). The 200 ns window took 329 s against 374 s, each beside four
   other runs, with the same iterations and time points. The Makefile exports the setting.

The clean-clone run on commit 6e6c24a (the circuits of 6725c5b, with huge pages) took 102
minutes on 8 cores and about 473 core-minutes of user and system time (the machine's CPU
counters over the run), SIGNOFF PASS on the column and all 33 rows met on fenmark. Summed wall
times: macro 209 minutes (5 runs, 39 to 45 minutes each, against 70 to 85 in the run on
6725c5b), screen 145 (400 runs, 18 to 35 s), sense 38, wlpt 31, recover 10, defect 8, model 7,
steps 6, snm 2, flow 2, powerup 2 and logic under 1, with 6.5 minutes of planted faults. The
macro runs took the first 45 minutes, wlpt minutes 39 to 69; the screen runs ended at 86
minutes and the two recover runs, which signoff starts last, at 94. The used memory stood at
14.4 to 14.5 GB at the 20 s samples while the macro runs ran (one sample 40 s in read 17.3 GB,
with 3.2 GB in use from before the run began); 1 s samples over the first 150 s of a second
clean-clone start (stopped there), while the five macro runs read their decks beside the column's runs, found
at most 14.6 GB. This leaves 18 minutes of CI's 120. The aim of 30 minutes and 120
core-minutes stays out of reach for the reasons above.
