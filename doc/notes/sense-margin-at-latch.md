# Sense margin at the latch

The sense bench used to compare the bitline split at SAE with an offset found on static
bitlines, with SAE and ISO_B driven by bench sources. At ss the isolation devices (W 0.84,
L 0.25 um) passed about 0.4 of a falling bitline's split to SAT and SAC by the time SAE rose,
so that comparison overstated the margin.

## What the bench measures

The margin is now found in the read itself, with the control block's timing, the replica's SAE
and ISO_B and the isolation devices in the path. A bench copy of the cell's read path (an access
nfet gated by the word line being read, over a pull-down nfet with its gate at VDD) sits on the
high-side bitline of each read. Its pull-down's source sets how much it draws: at VDD nothing
flows (the plain read), at 0 V it reads like a cell, and at -0.3 V it draws more than one. Each
of eight steps is a fresh transient of the same mismatch sample. A read counts as right only if
its latch has resolved to the right side by half the supply 1 ns after SAE. The margin is the
split at SAE in the plain read less the split at SAE in the failing read at the end of the
bracket, for each polarity. The bench also prints the split across SAT and SAC at SAE, the
failing split, the lowest bitline voltage and SAE to DOUT.

The final bracket is 16 mV of the leak's source, which is 10 to 35 mV of split at ss. The
printed failing split is the failing end, so the margin errs low by up to that much.

## A bench leak must have the cell's shape

The failing split depends on how the high-side bitline moves, because the sense nodes lag the
bitlines and the latch goes on taking charge through the closing isolation after SAE. With the
first design at ss and no mismatch, a constant bench current from the word line's rise failed
the read at a split of +176 mV, a current ramped from the word line's rise to SAE failed it at
+86 mV, and the copy of the cell's read path failed it at -22 mV (read of 0) and -14 mV (read
of 1). The first two lead the cell early in the read, and the lagging sense nodes see the
bitlines cross. The copy of the read path, gated by the real word line, follows the cell. We
kept it. Its access gate is a 17th gate on the word line, which lowers the split at SAE by
about 13 mV at ss. The pull-down sits below the access device so that, in the plain read, the
node between them is near VDD and shares no charge with the floating bitline.

## Isolation and sense nodes

The isolation devices are now two hvt fingers of W 1.0 um, L 0.15 um each, with the sense node
between them and an off dummy at each end. This more than halves their resistance. Most of the
split now reaches SAT and SAC, but the sense node's capacitance now loads the bitline through
the lower resistance, so the bitline falls more slowly and the split at SAE drops by about a
quarter. The split across the sense nodes at SAE stays about 200 mV at ss.

## Output stage

The dout leaf was a NOR set-reset latch with series hvt pull-ups behind two inverters. SAT now
sets QB high through one hvt pfet and clears Q through an inverter and an nfet; SAC does the
same on the other side. A weak keeper (W 0.42, L 0.25 um) holds Q and QB while SAT and SAC are
both high, in precharge and in writes. SAT and SAC each drive the same inverter and pfet gate.

## Results

All at ss (1.62 V, -40 C), extracted column, schematic control, replica and output stage.
Each row of the first table is one `signoff sim signoff/fenmark.toml sense --corner ss
--samples 0` with the new bench.

| Design | Split at SAE, read 0 / 1 (mV) | Split at SAT/SAC (mV) | Failing split (mV) | Margin (mV) | SAE to DOUT (ps) | Lowest bitline (mV) |
|---|---|---|---|---|---|---|
| First sense amplifier and NOR latch | 485 / 468 | 206 / 179 | -22 / -14 | 507 / 482 | 423 / 603 | -89 |
| First sense amplifier, new output stage | 482 / 464 | 195 / 170 | -7 / -36 | 490 / 500 | 314 / 350 | -87 |
| Wide isolation and dummies, new output stage | 370 / 357 | 202 / 194 | -9 / -24 | 379 / 381 | 324 / 379 | -79 |

Over 40 samples (`signoff sim signoff/fenmark.toml sense --corner ss --samples 40 -j 2`) on the
last design:

| Figure | Read 0 | Read 1 |
|---|---|---|
| Split at SAE, mean (sigma, least) | 407 mV (83, 239) | 359 mV (67, 240) |
| Split at SAT/SAC, mean (least) | 211 mV (130) | 191 mV (119) |
| Failing split, mean (sigma) | 4 mV (37) | -28 mV (35) |
| Margin, mean - 3 sigma | 135 mV | 152 mV |
| SAE to DOUT, mean (most) | 330 ps (353) | 381 ps (406) |

The lowest bitline voltage was -77 to -81 mV in every sample, because the word line stays open
well past SAE with this control block. The last CI run gave 209 and 172 mV under the old
definition (offset on static bitlines) on the first design.

The 40 runs took 14.7 minutes on two slots of the shared machine, about 29 core-minutes; a
single run took 32 to 34 s alone, against 18 to 26 s for the old bench. Doubling the search's
largest time step to 100 ps halved its time points, but moved the failing split of the read of
1 by 6 mV, so it was not kept.
