# Sense enable too close to the word line at ss

After the isolation fix the column read correctly at tt but returned the wrong value at ss in
the sense bench, which runs the control block's own timing. The word line opened about 0.6 ns
after go_late at ss, while the sense path waited only one delay cell (about 0.7 ns) from
go_late, so isolation was already closing when the bitline split began.

A first try moved go_late to two buffers after the cycle flop, to open the word line earlier,
and waited two delay cells for sense. The sense bench then read correctly at ss, but the whole
macro wrote whole words wrong at tt, ss and sf (see the note on the predecoder race).

The sense path now waits one delay cell and three buffers after go_late, and go_late stays a
full delay cell after the cycle flop. In the sense bench at ss (schematic, no mismatch) the
word line opens 1.65 ns after CLK and SAE follows 0.53 ns later, with both reads correct.
