# Read path redesign kept out of the macro

We built a faster read path for the access stretch, the reads after test cycles and the sense
margin at the latch, and ran it through the short decks, the sense bench and one corner of the
whole macro. It met every row it was run against but the supply current, which rose from
174.4 uA to 239.9 uA at tt against the specification's 200 uA. Its macro runs also became too
long for CI under the memory limit. The product therefore keeps the control, sense amplifier,
output latch and drawn column of the last landed design. The redesign's source never landed in
this repository and has been lost with the work space that held it, so this note is the record of
its runs: none of its figures can be run again from this repository, and a later redesign starts
from the description below.

## What the redesign holds
- Address, REF and the operation are latched (dlxbn/dlxtn) while CLK is low and predecoded
  before the edge. The cycle flop opens the rows through ROW_EN (nand3_4, nand2_8), and the row
  driver is a NAND3 of PA, PB and ROW_EN with an hvt W 6 um output for the 80 fF row. The latches
  stay closed while the cycle runs or a row is open.
- ROW_EN falls with SAE in reads. READ_B, WEN and RWWL_IN come from the same enable, so the row
  never reopens.
- A recovery flop, set in every pulse or stress cycle, holds the rows, WEN and the read window
  off in the next read or write while precharge runs for two delay cells.
- Isolation as pfet_01v8_hvt W 2 um L 0.15 um, with off dummies on the latch and isolation
  strips, the reference cell's read rows in ABBA order, and 1.0 fF from BL of one slice to BLB of
  the next in the array. The output latch is set straight from SAT and SAC through one hvt
  PMOS each, with no series pull-ups.
- The sense bench refers the offset to the bitline in the real read timing: a bench copy of the
  cell's read path on the high-side bitline is strengthened by bisection until the read fails,
  and the margin is the plain read's split at SAE less the failing split.

## Figures
All are schematic control, replica and row drivers with the extracted column (the column as
redrawn), from `signoff sim` on the redesign's tree.

| Run | Figure |
|---|---|
| read_path deck, no mismatch | access 1.25 ns tt, 2.00 ns ss, 1.04 ns ff, 1.55 ns sf, 1.50 ns fs; at ss CLK to WL 0.99 ns, WL to SAE 0.30 ns, SAE to DOUT 0.71 ns (read of 1) |
| recover deck, ss and ff | 0 wrong bits in reads after 12 pulses and after a stress; at ss DOUT is valid 4.8 ns after CLK in such a read |
| powerup deck, ss and ff | 0 wrong bits after a 1 us ramp and two idle cycles |
| sense, ss, 40 samples | margin (mean - 3 sigma) 430.8 mV reading 0, 402.6 mV reading 1; split at SAE 654 and 624 mV, across SAT and SAC 305 and 302 mV on average; lowest bitline -71 mV; SAE to DOUT 324 and 375 ps |
| macro, tt | 0 errors, access 1.08 ns, standby 0.022 uA, supply current 239.9 uA (array 115.7, periphery 34.7, control 89.6 uA, against 78.5, 24.8 and 71.1 uA before); 15,299 time points, 60 minutes, 3.0 GB |
| wlpt, tt | no healthy flip, both opens flipped, 0 wrong bits in the reads straight after the pulses and after a stress; 12,872 time points (57 cycles), 48 minutes, 3.0 GB |

The macro at ss was stopped after 57 minutes, unfinished, and the other corners were not run.

## What went wrong on the way
- With the row opened straight from the cycle flop, isolation at first opened only as SAE fired
  at ss: ISO_B reached 1.06 V, the hvt isolation barely conducted, and the latch decided on a
  13 mV split across SAT and SAC while the bitline split was 811 mV. The old static-offset
  bench would not have seen it; the new search gave a failing split of -440 mV, which is how it
  showed. A stronger enable (and2b_4), READ_B from a nand2_4 and a W 8 um isolation pull-down in
  the sense timer now open the read window ahead of the row (SAT and SAC split 305 mV).
- PCH_B still releases while the row rises at ss (0.5 V on PCH_B as the word line passes
  half supply in the sense deck), so the cell and the precharge devices fight for about
  0.2 ns.
- The row closes 0.3 to 0.5 ns after SAE, three gates in control and two in the row driver, and
  the bitline still reaches 0 V at the rate of about 4 V/ns.

## Why it is not in the macro
- The supply current row, met before at 174.4 uA, would be missed. The likely causes, not yet
  separated: the precharge and row overlap above, the full bitline swing, the replica column
  firing in writes and stress cycles too (its word-line driver has PA and PB tied high), the
  larger control drivers (two inv_16 on PCH_B, nand2_8 on ROW_EN) and the predecoder switching
  at every CLK fall through the open latches.
- Each macro run takes about 60 minutes and the wlpt run 48 minutes, against 39 and 22 before
  (more cycles in the screening pass, and about 1.8 times the time points in a write cycle).
  With at most five runs together for memory, the six macro-sized runs alone need at least
  108 minutes, which leaves no room in CI's 120 minutes.

## Follow-up on the redesign
The short read_path deck was split into array, periphery and control like the macro, with reads
that follow writes of opposite data (read_path, tt, no mismatch). Three changes to the redesign
took its supply current from 147.1 to 131.5 uA (control 101.4 to 93.1, periphery 35.0 to 29.8,
array 10.7 to 8.6 uA; one column simulated): the replica word line opens only in reads, the
precharge is released by one a2111oi_4 and one inv_16 in place of a nor4_4 and two inv_16, and
the data registers are not clocked in reads. The largest part left is the full bitline swing,
about 82 fC a column in every read, since the row closes 0.35 ns after SAE at tt and 0.53 ns at
ss. From these figures the macro would come down by 16 to 20 uA from 239.9 uA, still over
200 uA; the macro was not run on them. After the changes the short deck's access is 1.14 ns at tt,
1.83 ns at ss, 0.96 ns at ff, 1.43 ns at sf and 1.35 ns at fs with 0 wrong bits, the recover and
powerup decks give 0 wrong bits at ss and ff, and the sense margins at ss without mismatch fell
from 669 and 706 mV to 646 and 655 mV. The short deck does not show the rise in time points that
the macro's write cycles had.

The macro at tt was run once on the redesign after those changes (`signoff sim`, schematic periphery with
the extracted columns): 0 errors, access 1.12 ns, standby 0.022 uA, and a supply current of
225.0 uA (array 109.9, periphery 29.5, control 85.6 uA), still over the specification's
200 uA. It took 14,797 time points, 58 minutes and 3.0 GB.

## Isolation closed before the latch
In a last change to the redesign the sense timer lets SAE rise only once ISO_B is high, and the row is
closed from the replica's trip (FIRED_B) rather than from SAE. In the sense bench at ss without
mismatch the lowest bitline rose from -71.3 mV to -1.1 mV (-7.7 mV on average and -49 mV in the
worst of 40 samples), and SAE now comes 583 ps after the word line instead of 298 ps, so the
short deck's access at ss rose from 1.83 to 2.14 ns (1.14 to 1.30 ns at tt), with 0 errors. The
short deck's supply current at tt barely moved (131.5 to 130.3 uA), and at ss the cell alone
still takes the low bitline to about 0 V in the 0.5 ns before the row closes. So the full
bitline swing is not what keeps the redesign's current high, and the profile below still stands.
These runs are `signoff sim` on the redesign, schematic periphery with the extracted column; the
macro, wlpt and the corners ff, sf and fs were not run there.

## Where the redesign's current goes
The read_path deck at tt (the redesign after the three changes, no mismatch) was run again in plain ngspice from
the deck that `signoff sim` wrote, with a zero-volt ammeter added in a scratch copy on the
supply of every cell of the control block and of every transistor of the extracted column that
touches VDD. Charges are per 20 ns cycle, averaged over the four reads and four writes of the
read/write phase; 1 pC a cycle is 50 uA.

| Part | Charge a cycle | Note |
|---|---|---|
| control block, all | 1.85 pC (92 uA) | of it the self-timed cycle 1.36 pC |
| PCH_B driver (inv_16) | 625 fC | about 350 fF of PCH_B over 16 columns, switched every cycle; the landed control has the same load |
| ROW_EN driver (nand2_8) | 142 fC | |
| precharge release (a2111oi_4) | 95 fC | |
| WEN and WEN_B drivers | 150 fC | writes only |
| cycle flop (dfrtp_2) | 71 fC | |
| input latches, clock and data registers | about 490 fC | the address latches follow the pins while CLK is low |
| one column: the two precharge PMOS | 78 fC | bitline restore |
| one column: write driver's hold PMOS | 16 fC | |
| one column: sense-node precharge | 14 fC | |

Two causes in the column showed in the waveforms:
- In a write, the cell being written pulls its old low side down through the open access device
  as fast as the write driver pulls the other bitline: at tt both bitlines fall to 0.25 to
  0.3 V before the cell flips, and the write driver's hold PMOS (W 0.42 L 0.25 um) then brings
  the high side back at about 0.7 V/ns, so a write swings both bitlines of every column. The
  write driver's devices are the same in the landed column, so this holds there too; a stronger
  write pull-down means drawing the column again.
- In a read, SAE rises while ISO_B is still at 0.35 V, so the latch pulls the low bitline from
  1.25 to 0.66 V within 0.1 ns through the open isolation, and the cell takes it to 0.05 V
  before the row closes 0.35 ns after SAE. Closing isolation ahead of SAE and the row at SAE
  would each save part of a bitline swing (about 1.2 V of roughly 30 fF a column).

The landed macro's sense bench at ss without mismatch gives a lowest bitline of -90.5 mV
(signoff sim on commit 2cc21cf).
