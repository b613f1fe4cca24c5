# Closing the row at SAE does not stop the bitline's full swing

In the macro's read path the word line stays open 2.78 ns after SAE at ss, and the sense bench
prints a lowest bitline of -90.5 mV (ss, no mismatch). We tried closing the row at the row
driver: a third NAND input EN (an nfet W 1.26 um at the foot of the stack and an hvt pfet
W 0.84 um on WLB), driven by SAE_N from an inv_2 in the replica column, on all 16 rows and the
replica's driver. Before the trial the sense bench showed that PA falls 245 to 366 ps before SAE
falls at ss, ff and fs, so gating the driver with SAE cannot reopen a row.

Result (signoff sim of the sense bench at ss, no mismatch, with the trial in a working copy):
the row closed 0.65 ns after SAE instead of 2.78 ns, but the low bitline still fell from 1.21 V
at SAE to 0.06 V within 0.4 ns, and the lowest bitline was -85.5 mV. The cause is the sense
amplifier, not the row: ISO_B rises together with SAE (the same SAE_B drives both), so while
the latch regenerates, the isolation devices are still on and the latch pulls the low bitline
to ground through them (1.21 to 0.48 V in the first 0.2 ns). The word-line driver's pull-down
(nfet W 1 um into about 80 fF) adds 0.4 ns of fall at ss.

Fix, not built: close isolation ahead of the latch (ISO_B from an earlier stage of the sense
timer than SAE), and then close the row at SAE with a pull-down sized for 80 fF. Both move the
sense timing, so the sense margins at ss over 40 samples and the macro at every corner must be
run again. The trial was reverted; the macro keeps its row driver.
