# Supply current of the read path

The macro's 50 MHz read/write march at tt drew 239.9 uA with the latched decode, the row
closed at SAE and the recovery precharge, against 174.4 uA before. To find the extra charge
without the 60-minute macro run, the read_path deck now splits its supply by block as the
macro testbench does, and from cycle 6 it alternates reads with writes of the opposite data,
as the march does from cycle 18. It prints each block's average current over cycles 6 to 13,
the charge of a read and of a write cycle, and the time points of each.

The deck holds one column, so its array figure is that column and the replica's bitline. In
the macro the array block carries 16 columns and the periphery 16 output latches. The control
and its loads are the same in both.

## Charge by sub-block

We split the supply further in a copy of the deck's netlist, with one zero-volt source for
each group of gates below, and integrated each over the four read and the four write cycles
(tt, schematic control, replica and row drivers with the extracted column). The charge is per
cycle, before the changes and after them, with the data registers' clock then gated by wr_l,
which clocks the same cycles of this deck as the final rd_l gate.

| Group | Read before (fC) | Write before (fC) | Read after (fC) | Write after (fC) |
|---|---|---|---|---|
| PCH_B (nor4_4 and two inv_16, then a2111oi_4 and one inv_16) | 806 | 807 | 720 | 720 |
| Clock buffers, mode and data registers | 396 | 385 | 159 | 432 |
| Self-timed chain, cycle and recovery flops | 221 | 226 | 230 | 246 |
| ROW_EN (inverters, nand3_4, nand2_8) | 213 | 184 | 212 | 180 |
| Input latches and operation decode | 141 | 157 | 143 | 163 |
| en (and2b_4) | 63 | 59 | 48 | 45 |
| WEN and WEN_B | 1 | 322 | 1 | 322 |
| READ_B | 23 | -3 | 26 | -6 |
| Predecoder | 20 | 34 | 30 | 20 |
| Sense timer (SAE, ISO_B) | 659 | 57 | 665 | 0 |
| Row drivers | 161 | 162 | 161 | 164 |
| Replica word line | 159 | 159 | 159 | 3 |
| DOUT | 41 | 0 | 41 | 0 |
| Column | 104 | 174 | 103 | 166 |
| Replica bitline | 77 | 73 | 76 | 0 |

Most of the charge goes into the loads themselves. PCH_B carries about 350 fF of precharge,
equaliser and sense gates, ISO_B and SAE about 240 fF, ROW_EN about 120 fF and the word line
80 fF, and each of these swings fully once a cycle. The candidates we had suspected measured
as follows.

- Precharge still releasing as the row opens: the column drew 0.4 fC from en to SAE in a
  read, so the fight between the cell and the precharge devices costs nothing that shows. In
  a write WEN comes 0.1 ns after PCH_B has passed half supply. PCH_B stood at 0.72 V as the
  word line passed half supply at tt.
- Full bitline swing in reads: BLB is at 1.28 V when SAE reaches half supply at tt and at
  0.55 V 0.14 ns later, when ISO_B has closed isolation. The latch pulls the bitline down
  through isolation faster than the cell does (about 5 V/ns), and the cell then takes it to
  about 0 V before the word line falls 0.35 ns after SAE. Restoring the low bitline costs
  82 fC a read, which is most of the column's read charge. Closing the row and isolation at
  SAE would save up to about 45 fC a column and read (about 18 uA in the macro).
- The replica column in writes: 159 fC of replica word line, 73 fC of replica bitline and
  57 fC in the sense timer a write, all of it wasted.
- The larger control drivers: the second inv_16 on PCH_B and the nor4_4 driving both cost
  about 86 fC a cycle. ROW_EN's charge is almost all its 20 driver inputs and wire, so the
  nand2_8 is not oversized.
- The predecoder at CLK fall: 20 to 30 fC a cycle while CLK is low. The latches themselves
  take about 100 to 120 fC in the same half cycle.

The 16 data registers and their clock buffer took about 240 fC in every cycle, reads
included.

## Changes

| Change | Control (uA) | Periphery (uA) | Array (uA) | Total (uA) | Time points | Access, tt (ns) |
|---|---|---|---|---|---|---|
| Before | 101.43 | 35.03 | 10.67 | 147.13 | 3,612 (read 273, write 249) | 1.095 |
| Replica row only in reads | 101.81 | 29.71 | 8.85 | 140.38 | 3,528 (275, 240) | 1.095 |
| Precharge from an a2111oi_4 and one inv_16 | 97.96 | 29.83 | 8.62 | 136.42 | 3,538 (278, 241) | 1.135 |
| Data registers clocked in writes only (wr_l, and2_4) | 92.96 | 29.83 | 8.63 | 131.42 | 3,521 (275, 241) | 1.135 |
| Data registers not clocked in reads (rd_l, and2b_4) | 93.07 | 29.83 | 8.63 | 131.53 | 3,534 (275, 242) | 1.135 |

Figures are from `signoff sim signoff/fenmark.toml read_path --corner tt --samples 0`
(schematic control, replica and row drivers, extracted column). The total includes the 15
other reference cells of the row, which sit outside the three blocks. The replica row run
lacked the 10.5 fF of RD_SEL wire that the later runs carry.

- The replica's row driver now takes RD_SEL, a buffered copy of the latched read decode, in
  place of PA. It settles while CLK is low, so the replica row still opens with the real row
  in reads.
- GO and recover_n now enter the precharge gate (a2111oi_4) themselves, which takes the
  and2b_4 out of the release path. One inv_16 then releases precharge ahead of the row. PCH_B
  is at 1.16 V at tt and 1.02 V of 1.62 V at ss as the word line passes half supply. The
  added load on GO delays the row by 40 ps at tt and 70 ps at ss.
- The earlier release lowers the sense bench's margins at ss without mismatch from 669 and
  706 mV to 646 and 655 mV (reading 0 and 1). The bitline split at SAE falls from 674 and
  649 mV to 652 and 629 mV, while the split across SAT and SAC grows from 309 and 304 mV to
  318 and 310 mV, and the failing split of the read of 1 moves from -57 to -26 mV. An
  a2111oi_2, with less load on GO, gave 648 and 657 mV, so the change comes from the
  precharge timing and not from the later row.
- The data registers are clocked by an and2b_4 of CLK and rd_l, so they rest in reads. The
  latch that holds rd_l closes while CLK is high and reopens only after CLK falls, so the
  gated clock cannot glitch. Gating on wr_l instead, which saves the same charge in the
  march, left the registers unclocked in the input timing bench's DIN0 case, which holds CE
  and WE low, so that case could no longer find its edge.

In the macro the control and replica save the same charge as here (about 16 uA), and each
of the 16 columns about 8 fC less a write, so we expect roughly 16 to 20 uA less than the
239.9 uA, which still misses the specification's 200 uA. This is an estimate from the short
deck. The macro has not been run on these changes, and the row still closes 0.35 ns after
SAE, so the bitline swing in reads is the largest saving left.
