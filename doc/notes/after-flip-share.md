# Share of the step after the replica's flip

The steps bench prints after_flip_pct, the bitline's drop from the replica's flip to the 50 %
fall of RWL_FAR over the whole step, the worst pulse of the counted range (0.9 to 0.3 VDD) on
either bitline. On the extracted column it reads 23 % (fs) to 46 % (sf), twice the schematic
column's figure, against the architecture's aim of a few percent. The time from the flip to the
fall of RWL_FAR is only 2 to 5 % of the pulse (loop_pct), so a read current of about 7 uA cannot
move the bitline that far in it.

We traced it on one run: the steps deck of `make datasheet-runs` at tt, 1.80 V and 25 C
(extracted column), run again in plain ngspice on one thread with the bitlines, RWL_FAR and the
replica's QB written out for the first 17 pulses. Levels on BL of column a, in mV:

| Pulse | Before the pulse | RWL_FAR at 90 % | Flip | RWL_FAR falls to 50 % | End of the cycle | Step |
|---|---|---|---|---|---|---|
| 4 | 1546.3 | 1546.3 | 1460.4 | 1453.0 | 1457.7 | 88.6 |
| 10 | 1018.5 | 1026.8 | 941.7 | 931.9 | 932.8 | 85.7 |
| 14 | 690.2 | 708.7 | 635.7 | 621.0 | 616.9 | 73.2 |
| 17 | 485.7 | 505.6 | 450.8 | 431.5 | 428.4 | 57.4 |

The share measured this way grows from 8 % at the top of the range to 34 % at pulse 17 on BL,
and from 15 to 39 % on BLB of column b. The growth comes from the RWL edges, not from current
after the flip. RWL's rise lifts the bitline by 8 mV at pulse 10 and 20 mV at pulse 17, and its
fall, 150 ps after the flip, takes about as much off again. Near VDD the long read devices are
saturated and their gate barely couples to the drain; lower down they are in the linear region,
where the 4 um channel reaches the drain and its gate capacitance couples to the bitline. The RWL wire's crossing of
the bitline, which the extraction adds, couples the same way. That coupling cancels over a pulse,
so it moves no step, but the figure counts only its falling half.

Taking the rising edge's lift off the drop from the flip to the end of the cycle leaves under 5 %
of the step for the charge after the flip over these pulses, which is what Iref over the 150 ps
from the flip to the fall gives (about 3 %). That is an estimate from one run at one corner. The
bench's figure is unchanged and still reads the coupling. loop_pct, the time share that the
architecture bounds, was 5.4 % at ss in CI when this was traced; the wider DONE_B pull-down of
doc/notes/pulse-timer-loop.md brought it under 5 % at every corner, and this trace was not
repeated after that change.
