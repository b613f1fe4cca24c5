# Reads after test cycles and the recovery precharge

A pulse or stress cycle holds precharge off to its end, and the read or write after it used to
start from the stepped or stressed bitlines. The control now has a recovery flop that is set in
every test cycle and stays set across the edge of the next read or write, so the row and the
read window stay shut from that edge. It is cleared two delay cells after test_q falls, and
precharge runs in between. At ss the word line of such a read opens 4.25 ns after CLK with both
bitlines at 1.64 V, just above the supply by the coupling of PCH_B's rise (recover bench,
schematic control with the extracted column). With the earlier nor4_4 precharge gate it opened
at 4.1 ns with the bitlines at 1.72 V, and DOUT was valid 4.8 ns after CLK, 2.8 ns later than
in a normal read.

Two faults were met on the way:

- PCH_B was driven by a nor4_2 and an inv_8, which took 1.5 ns at ss to release precharge into
  about 350 fF, so the row opened with precharge still on. With a nor4_4 and one inv_16 a word
  line was still above half supply for about 0.22 ns a cycle while PCH_B was below half (read
  path bench, ss). GO and recover_n now enter an a2111oi_4 straight, a gate ahead of the row,
  and one inv_16 drives PCH_B. As a word line passes half supply PCH_B is at 1.02 V of 1.62 V
  at ss and 1.30 V of 1.98 V at ff (read_path bench, doc/notes/read-path-current.md).
- The first recover schedule started the second run of 12 pulses straight after a read. The
  keepers of the MIM loads (W 0.42, L 0.25 um) had not brought the loads back to VDD in one
  cycle, so the pulses stepped BL to 0.33 V instead of 0.52 V at ss and the stress flipped the
  healthy word 5. Each run of pulses now follows an idle cycle with TM = 1, as the screening
  procedure asks.
