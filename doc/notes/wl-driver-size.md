# Word-line driver sized for its row

The row driver's output PMOS was W 2 um (hvt) with a comment that it drove 20 fF. A row carries
32 access gates and its wire across 16 slices, about 70 fF in the macro (63 fF of the other
columns' gates and wiring, the simulated slice's extraction and 3 fF from the drivers), so at ss
the driver alone took about 0.5 ns of the read.

We ran copies of the recover deck at ss (one extracted column behind the schematic control, the
read of word 5 straight after a read of word 4) with the output PMOS and the NAND's series NMOS
at several widths. The replica column's four drivers are the same cell, so the sense enable
moved with the row.

| Output PMOS W (um) | NAND NMOS W (um) | CLK to word line (ns) | CLK to DOUT (ns) |
|---|---|---|---|
| 2 | 0.84 | 2.42 | 3.49 |
| 4 | 1.26 | 2.25 | 3.27 |
| 6 | 0.84 | 2.18 | 3.20 |
| 6 | 1.26 | 2.20 | 3.21 |
| 9 | 0.84 | 2.16 | 3.16 |

A wider NAND stack loads PA and PB more than it speeds WLB. Past W 6 the output gains little, so
we took W 8 um with the NAND unchanged. The device stays hvt, since it is off in standby.

In the sense bench at ss over 40 samples with the new driver (`signoff sim` on commit 8e97961,
extracted column, schematic control and replica) the bitline split at SAE is 0.79 to 1.23 V
reading 0 and 0.79 to 1.18 V reading 1, against about 0.5 V before, and the sense margins
(mean - 3 sigma) are 665 and 689 mV. The replica's row (42 fF of wire and 16 gates) is lighter
than a real one, so the wider driver sped the real row more than the replica's; we did not
separate this further. The lowest bitline in a read is still -85 to -89 mV, since the row stays
open well past SAE.
