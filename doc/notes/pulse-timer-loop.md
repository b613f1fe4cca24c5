# Loop from the replica's flip to the end of the pulse

The architecture asks that the charge after the replica's flip stay under 5 % of a pulse. The
steps bench prints that loop as loop_pct, the time from QB of the replica crossing VDD/2 to the
50 % fall of RWL_FAR, over the pulse width. On the extracted column it read 2.0 % at ff and
5.4 % at ss in CI, over the aim at ss.

## Cause

The loop has three stages after the flip: DONE_B falls through MNO, KILL rises through MPK,
and MKILL pulls RWL_FAR down. We sized each stage up on its own in the steps bench at ss and ff
(signoff sim, extracted column, one run each):

| Change | loop_pct ss | loop_pct ff |
|---|---|---|
| none (MNO W 2, MPK hvt W 8, MKILL W 24) | 5.37 | |
| MPK standard Vt | 5.04 | 1.75 |
| MPK standard Vt, MPK W 16, MKILL W 48 | 5.22 | 1.73 |
| MNO W 4, MPK standard Vt | 3.78 | 1.08 |
| MNO W 4 | 4.20 | 1.41 |
| MNO W 8 | 2.19 | 0.48 |
| MNO W 8, MPK standard Vt | 1.66 | 0.02 |

The fall of DONE_B was the slow stage. MNO of W 2 um discharged the gates of the KILL inverter
(W 9 um in all) and the pulse latch's reset pin, slowest at ss and -40 C. The RWL pull-down and
its driver were not the limit.

## Fix

MNO is now W 8 um in two fingers. MPK stays hvt, since it is off in standby and the standby
rule of the design review (R1) asks for hvt or L of at least 0.25 um there. With MNO at W 16 um
DONE_B fell before QB reached VDD/2 at ss and ff, so the bench's flip point no longer came
first; W 8 keeps the order at every corner. DONE_B now falls once QB passes 0.67 V (sf) to
0.82 V (fs), from the steps runs at tt, sf and fs.

Steps bench at each corner's own supply and temperature (signoff sim, extracted column, one run
each, before the CI run of the README):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| loop_pct before | 2.60 | 5.40 | 2.03 | 2.27 | 4.04 |
| loop_pct now | 1.07 | 2.19 | 0.48 | 0.82 | 3.19 |
| tpw_ns now | 5.62 | 8.05 | 5.00 | 7.66 | 6.77 |
| max_step_pct now | 4.90 | 5.83 | 4.32 | 4.38 | 5.91 |

The "before" row is the schematic column's CI run (doc/notes/pulse-timer-replica-cell.md), the
only full set at hand; the extracted column gave 5.37 at ss before the change. The steps moved
by under 0.05 % of VDD, and the code table was taken again from `make windows` with the new
timer.

## Still open

The loop is under 5 % of the pulse at every corner, but it is not equal across corners within
1 % of a step: it spans 0.5 % (ff) to 3.2 % (fs). fs has the slow nfet in MNO and the softest
flip. The bench's after_flip_pct still reads the RWL edge's coupling
(doc/notes/after-flip-share.md) and is not a measure of the charge after the flip.
