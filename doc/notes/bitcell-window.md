# Bitcell sizes for the screen window

The first-cut bitcell left no screen window at sf. A healthy cell's write trip Vh sat 51 mV
(one sigma) below the 500 kohm open's flip level Vd, so the healthy cells' mean plus 3 sigma
reached Vd. We made the pull-ups stronger, the access devices longer, and every device wider
to cut the mismatch. The reference cell's four storage devices follow the bitcell.

| Device | First cut W/L (um) | Now W/L (um) | Reason |
|---|---|---|---|
| MPQ, MPQB (pfet_01v8) | 0.42/0.25 | 1.26/0.25 | a strong pull-up lowers Vh, and the open removes it, so Vd stays put; L 0.25 for standby leakage |
| MNQ, MNQB (nfet_01v8) | 0.84/0.15 | 1.26/0.15 | cell ratio 2 to the access device for read SNM |
| MAQ, MAQB (nfet_01v8) | 0.42/0.15 | 0.63/0.18 | the longer channel weakens the write of a healthy cell, and the width keeps the read current |

The wider devices roughly halve Vh sigma (26 to 29 mV against 51 mV).

## Flip levels

The flips bench ramps the Q-side bitline of three cells from VDD to 0 over 1 ms, with WL high
and the other bitline at VDD: a healthy cell, a cell with 500 kohm in series with its Q-side
pull-up, and a cell whose pull-up is open (1 Gohm). Each flip level is the bitline voltage where
Q - QB first falls through 0. All figures are from the schematic at 25 C, by
`signoff sim signoff/fenmark.toml flips --corner C --samples 40 --at vdd=V --at temp=25`, and
for the nominal columns the same with `--samples 0`. signoff applies `temp` from `--at` in
place of the corner's own temperature.

The window runs from Vh mean + 3 sigma up to the mean of Vd over the same 40 samples.

| Corner | VDD (V) | Vh mean (V) | Vh sigma (mV) | Vh + 3 sigma (V) | Vd mean (V) | Vd sigma (mV) | Vd lowest sample (V) | Vd nominal (V) | Vflip nominal (V) | Window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 0.524 | 26.3 | 0.603 | 0.817 | 23.3 | 0.752 | 0.816 | 1.053 | 214 |
| tt | 1.80 | 0.595 | 27.1 | 0.677 | 0.953 | 25.9 | 0.872 | 0.961 | 1.040 | 276 |
| tt | 1.98 | 0.661 | 28.1 | 0.745 | 1.061 | 29.8 | 0.981 | 1.062 | 1.078 | 316 |
| ss | 1.62 | 0.503 | 26.3 | 0.582 | 0.790 | 22.0 | 0.740 | 0.785 | 1.018 | 208 |
| ss | 1.80 | 0.572 | 27.2 | 0.653 | 0.928 | 23.1 | 0.862 | 0.929 | 1.073 | 274 |
| ss | 1.98 | 0.635 | 28.0 | 0.719 | 1.052 | 26.9 | 0.975 | 1.056 | 1.082 | 333 |
| ff | 1.62 | 0.549 | 26.4 | 0.628 | 0.847 | 24.7 | 0.768 | 0.848 | 1.097 | 219 |
| ff | 1.80 | 0.621 | 27.4 | 0.703 | 0.973 | 29.2 | 0.884 | 0.985 | 1.022 | 270 |
| ff | 1.98 | 0.689 | 28.0 | 0.773 | 1.069 | 30.9 | 0.989 | 1.067 | 1.078 | 296 |
| sf | 1.62 | 0.624 | 26.1 | 0.702 | 0.874 | 30.8 | 0.758 | 0.884 | 1.007 | 172 |
| sf | 1.80 | 0.698 | 26.7 | 0.778 | 0.983 | 37.3 | 0.879 | 0.986 | 0.998 | 205 |
| sf | 1.98 | 0.768 | 27.4 | 0.850 | 1.067 | 33.9 | 0.983 | 1.064 | 1.071 | 217 |
| fs | 1.62 | 0.427 | 26.9 | 0.507 | 0.753 | 21.7 | 0.703 | 0.749 | 0.986 | 245 |
| fs | 1.80 | 0.493 | 28.0 | 0.577 | 0.897 | 21.8 | 0.848 | 0.895 | 1.138 | 320 |
| fs | 1.98 | 0.554 | 29.2 | 0.642 | 1.037 | 21.6 | 0.986 | 1.042 | 1.115 | 395 |

The first-cut cell on the same bench at sf (40 samples each):

| VDD (V) | Vh mean (V) | Vh sigma (mV) | Vh + 3 sigma (V) | Vd mean (V) | Vd lowest sample (V) | Window (mV) |
|---|---|---|---|---|---|---|
| 1.62 | 0.731 | 51.1 | 0.884 | 0.880 | 0.701 | -4 |
| 1.80 | 0.840 | 51.8 | 0.995 | 1.010 | 0.810 | 14 |
| 1.98 | 0.950 | 52.0 | 1.106 | 1.122 | 0.931 | 15 |

Note the following about these figures:
- The narrowest window is 172 mV at sf, 1.62 V. Measured instead to Vd mean - 3 sigma (0.782 V)
  it is 80 mV, and to the lowest of the 40 Vd samples 56 mV. The open's own mismatch spends
  most of the window at sf, so the code must sit nearer Vd than the middle suggests.
- Vflip of the open cell is slow and soft. Over 40 samples its mean lies 4 to 96 mV below the
  nominal figure, and its lowest sample is 0.76 to 1.01 V. A 10 ms ramp moves it by 13 mV at tt.
- At 1.98 V, Vd comes within 30 mV of Vflip at every corner but fs (73 mV), because 500 kohm
  then passes little more than an open.
- The stress is dynamic and its edges sit below these quasi-static ones (see the Screen window
  section of the architecture).

## Other rows with the new cell

| Check | Figure | Run (schematic) |
|---|---|---|
| read SNM, mean - 3 sigma, 1.62 V, 125 C | tt 337, ss 347, ff 325, sf 296, fs 371 mV (first cut: sf 199) | snm, 40 samples at each corner |
| sense margin, mean - 3 sigma | read 0: 1565 mV, read 1: 1569 mV | sense, ss, 40 samples |
| cell read current, ss, -40 C, 1.62 V | 171 uA (first cut 105 uA) | operating point, plain ngspice deck, Q = 0, WL and bitlines at VDD |
| standby leakage per cell, ff, 1.98 V, 125 C | 0.44 nA (first cut 0.63 nA), so 0.12 uA for 272 cells | operating point, plain ngspice deck, WL low, bitlines at VDD |
| write, WL rising through VDD/2 to Q = QB, fs, -40 C, 1.62 V | 0.118 ns nominal, 0.112 to 0.127 ns over 10 samples | screen, write of D = 0 |
| write, the same at ss, -40 C, 1.62 V | 0.103 ns nominal, 0.098 to 0.114 ns over 10 samples | screen with k = 5, write of D = 0 |
| reference-row write through RWWL, RWWL rising to Q = QB, fs, -40 C | 0.184 ns nominal, 0.165 to 0.243 ns over 10 samples | screen, minimum RWWL devices kept |
| reference-row write, the same at ss, -40 C | 0.203 ns nominal, 0.184 to 0.247 ns over 10 samples | screen with k = 5 |
| step figures, fs | all five step rows met, no write error | steps, fs, no mismatch |

The bitline is fully discharged at SAE in the sense bench at ss, so the split is about 1.6 V.
The write times are far inside the bench's WEN pulse of about 4 ns.

At ss, -40 C and code 15 the screen bench's healthy cell flips in 6 of 10 samples (bitline at
stress 0.44 to 0.50 V). The screen is specified at 25 C, so no row covers this, but we ran the
ss write times at k = 5 for that reason.

## Planted fault

`tests/faults/pulldown_at_access_width.patch` draws both pull-downs at the access device's
width (W 0.63 um, L 0.15 um). The read SNM row does not catch it. Mean - 3 sigma over 40
samples is still 155 mV at sf, the worst corner, against 80 mV (snm, 40 samples each corner,
in a scratch copy with the patch applied and `make netlists`). With the pull-downs at the
access device's full size (W 0.63 um, L 0.18 um) it is 148 mV at sf.
