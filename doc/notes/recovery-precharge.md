# Reads after test cycles and the recovery precharge

A pulse or stress cycle holds precharge off to its end and leaves the bitlines stepped or split
and floating. The cycle flop of the next read or write used to release the hold at once and keep
precharge off from the same edge, so the word line opened on the test cycle's bitlines. In the
recover bench at ss (one extracted column behind the schematic control, `signoff sim` on a copy
of the tree with the control of commit 355b275) the read after 12 pulses opened its word line
with BL at 0.59 V, and the read after a stress with BLB at 0.07 V, which returned one wrong bit.

## Design
- test_busy is high while the pins, latched while CLK is high (dlxtn), ask for a pulse or stress
  cycle, while the stress row is open (stress_en) and while a pulse runs (RWL_IN). Precharge
  stays off while test_q and test_busy are both high. When the inputs leave test mode while CLK
  is low, precharge therefore starts before the next edge, as soon as the test cycle's own row or
  pulse has ended.
- TLOAD drops under the same condition with TM alone, so the early precharge charges the
  bitlines without the MIM loads.
- recover is test_hold (test_q and test_busy) stretched by two delay cells past its fall. The
  self-timed chain starts from en, which is go gated by recover. With inputs that change early,
  recover has fallen by the edge and the cycle runs as any other. With inputs that change late,
  recover is still high across the edge, so en cannot glitch, and it holds en low while
  precharge finishes.
- Between two test cycles CE and TM stay high and WE low, so test_busy never drops and the
  pulses and the stress see the stepped bitline.

The datasheet asks for the inputs of a read or write straight after a test cycle 4 ns before
the edge (cycles::recovery_setup). The recover bench reads once with its inputs changing at the
falling edge, as in every other bench, once at 4 ns and once at the pins' 0.5 ns setup.

| Recover bench, schematic periphery, extracted column | ss | ff |
|---|---|---|
| word line after the edge, read after 12 pulses, inputs at the falling edge | 2.26 ns | 1.15 ns |
| word line after the edge, read after a stress, inputs 4 ns before the edge | 2.25 ns | 1.15 ns |
| word line after the edge, read after a stress, inputs 0.5 ns before the edge | 4.72 ns | 1.83 ns |
| bitlines as these word lines open | 1.68 to 1.69 V | 2.01 to 2.03 V |
| wrong bits in the six reads | 0 | 0 |
| CLK to DOUT, reads after a test cycle with inputs 4 ns or more before the edge | 3.20 ns | 1.61 ns |
| CLK to DOUT, read after a test cycle with inputs 0.5 ns before the edge | 5.41 ns | 2.20 ns |
| CLK to DOUT, the other reads | 3.21 ns | 1.61 ns |

The figures are from `signoff sim signoff/fenmark.toml recover` at ss and at ff on the working
tree that became the commit adding this note; the CI run repeats them (README).

## What went wrong on the way
- The first fix held precharge off until the edge and ran it for two delay cells after it. It
  gave 0 wrong bits at ss and ff, but the word line of a read after a test cycle opened 4.76 ns
  after the edge at ss, and DOUT was valid 5.71 ns after it, against the 4.0 ns read access
  (2.66 ns at ff). test_q fell 0.9 ns after the edge and PCH_B 1.8 ns after it, so most of the
  delay was the wait itself.
- The first early precharge left TLOAD to follow the mode register. Precharge then had to charge
  about 350 fF of MIM load with each bitline: after 9 ns with CLK low the stepped bitline had
  reached only 1.42 V at ss, and the read after a stress with inputs 4 ns before the edge opened
  its word line with BLB at 0.89 V and returned a wrong bit. TLOAD now drops with TM on the pins.

## Cost in every cycle
The en gate (and2b_1) sits between the cycle flop and the first delay cell, so every read and
write opens its word line later. In copies of the ss deck, CLK to the word line of a read that
follows a read went from 2.29 ns to 2.42 ns with the gate. The row driver's output PMOS, sized
for 20 fF when the row carries about 70 fF, was widened in the same change
(doc/notes/wl-driver-size.md), which more than pays for the gate.
