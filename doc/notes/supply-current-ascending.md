# Supply current on ascending words

The macro bench took its supply current over the second phase of the march, which read the even
words first and then the odd ones. Every even word holds the same checkerboard, and so does
every odd word, so DOUT held still in 15 of 16 reads and the figure (189.3 uA in the CI run on
45f7aef) left out the output stages. With the second phase reading ascending words, each read
turning over all 16 DOUT and each write turning over all 16 cells of its word, the macro bench
at tt gave 214.2 uA against the specification's 200 uA (array 73.5, periphery 54.2, control
86.5 uA; `signoff sim` of the macro bench at tt on the circuits of eeb9e1d).

## Where the current went

A scratch deck of the read path fixture (one extracted column behind the control, row decoder
and replica column, the other 15 columns as loads) ran eight words of the same pattern at tt
with the control's supply split by group. Over 14 cycles of alternating reads and writes:

| Group | Current |
|---|---|
| PCH_B gate and buffer (a2111o_4, buf_16) | 37.8 uA |
| data registers and their clock buffer | 14.8 uA |
| mode and address registers, the cycle flops, the test latches and their clock buffer | 11.8 uA |
| self-timed chain (go, en, go_late, delay cells, READ_B) | 10.3 uA |
| WEN and WEN_B drivers | 8.0 uA |
| predecoder | 1.7 uA |
| sense timer and replica row drivers | 25.7 uA |
| 16 row drivers | 8.7 uA |
| one output stage with its 20 fF | 1.4 uA |

PCH_B carried about 350 fF, of which 181 fF was wiring in the 16 slices: 11.3 fF a slice, most of
it in two metal 2 straps that joined the sense amplifier's reset line to the precharge line,
beside BL and BLB under the MIM plate. In an idle cycle the 16 data registers and their clock
buffer drew 10.3 uA.

## Changes

- The straps are gone. The sense amplifier's reset has its own line and port, SAR_B, so PCH_B
  extracts to 2.23 fF a slice and SAR_B to 2.06 fF (`signoff extract` of the column). DRC and
  LVS of the slice pass.
- SAR_B comes from an and2_4 of the precharge gate and the registered read, so the sense
  amplifiers are released in reads only and stay reset through writes and test cycles, when
  isolation keeps them off the bitlines.
- The data registers take their clock through a clock gate (dlclkp_4) on wr_d, so they are
  clocked in write cycles only.
- The CE and WE registers and the and3b after them are one flop on the decoded test_d.
- With PCH_B at about 150 fF a buf_8 replaces the buf_16. PCH_B reaches 90 % at ss about 0.1 ns
  before the word line reaches 0.3 V, against 0.01 ns with the buf_16 on 350 fF (scratch deck
  at ss).

Each step in the scratch deck at tt (whole deck, one column):

| Step | Current |
|---|---|
| circuits of eeb9e1d | 127.7 uA |
| data registers behind the clock gate | 123.4 uA |
| and one flop for the test decode | 122.1 uA |
| and the straps removed, SAR_B in reads only | 109.4 uA |
| and the buf_8 on PCH_B | 106.4 uA |

The same deck at ss went from 111.1 to 92.2 uA, with SAE 20 ps earlier.

## Results

On the circuits as changed, `signoff sim` at one corner each, extracted columns:

| Bench | Corner | Figures |
|---|---|---|
| macro | tt | 188.8 uA (array 70.9, periphery 54.0, control 63.9 uA), 0 wrong bits, access 1.427 ns, 12,039 time points |
| wlpt | tt | no healthy flip, both 500 kohm opens flip, 0 wrong bits in the reads after the pulses and the stress |
| recover | ss, ff | 0 wrong bits; access 2.29 and 1.22 ns, after a test cycle 2.29 and 1.22 ns |
| powerup | ss, ff | 0 wrong bits |
| sense | ss, no mismatch | margins 1204 and 1179 mV, lowest bitline 32 mV |
| steps | tt | largest step 4.90 %, smallest 3.48 %, code 16 to 0.3 VDD |

The data registers' clock gate adds an input path: WE into the gate has a setup of 0.16 ns at tt
and 0.24 ns at ss, now the slowest setup at every corner, and the data hold grew to 0.10 ns at
tt and 0.14 ns at fs, within the pins' 0.5 ns (input timing sweep of `make datasheet-runs`).

The straps also coupled 1.85 fF of PCH_B into each bitline, so releasing precharge had lifted
the floating test-mode bitline by about 8 mV before the first pulse. Without them the level at
each code is 7 to 8 mV lower at every corner and supply (steps sweep of `make datasheet-runs`).
We took the window sweep and the code table again (`make windows`, `make codes`): the codes
stay 12, 12 and 13, and the least margin to a window edge is 58 mV at 1.62 V (sf, against the
healthy cells' edge; 71 mV before), 92 mV at 1.80 V (85 before) and 105 mV at 1.98 V (96
before). The margin in sigma of the review's finding B2 was not computed. The crossings of
`make crossings` were not run on this change.

The clean-clone CI run on 6e6c24a (these circuits, with malloc on huge pages) met all 33 rows:
188.8 uA at tt, 0 wrong bits and access 1.43, 2.26, 1.21, 1.73 and 1.74 ns at tt, ss, ff, sf
and fs. The sense margins at ss over 40 samples came out at 519.0 and 176.3 mV (mean - 3 sigma)
against 361.3 and 371.3 mV in the CI run on 45f7aef: in reads of 1 the split at which the read
fails now spreads over -993 to 455 mV (-855 to 566 mV before), while the split at SAE is 0.98
to 1.31 V. The row's 20 mV still holds. The cause of the wider spread has not been traced; the
sense amplifier's reset, now released in reads only, is the first place to look.
