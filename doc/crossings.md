# Crossings

Before the corners were taken as closed, each block's shortest bench was run once at the
crossings of the specification's ranges, outside CI, by `make crossings` (corners in
sweeps/crossings.toml). All figures are from the schematic, with 2 mismatch samples where a
bench's rows have samples.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 125 C | typical |
| ff_cold | ff | 1.98 V | -40 C | typical |
| ff_low_hot | ff | 1.62 V | 125 C | typical |
| tt_low | tt | 1.62 V | 25 C | typical |
| tt_high | tt | 1.98 V | 25 C | typical |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | 125 C | high |

The snm bench keeps its own bias (1.62 V, 125 C) and the screen bench its own (25 C, 1.62 and
1.98 V), since their rows fix them, so at those benches only the process and the passives
differ between crossings.

## Column benches

Run by `signoff sim sweeps/crossings.toml snm sense steps screen` on 7 crossings.

| Crossing | Largest / smallest step (% VDD) | Bitline after 63 pulses (% VDD) | Code to 0.3 VDD | tpw (ns) | Flip to RWL fall (% of tpw) | Pulses in a slow cycle | Sense margins, 2 samples (mV) | Read SNM, 2 samples (mV) | Screen: healthy flips, 4 runs |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 5.06 / 3.63 | 2.9 | 15 | 10.3 | 2.3 | 1 | 1564 to 1612 | 391, 402 | 0 |
| ff_cold | 5.38 / 4.10 | 0.2 | 14 | 3.2 | 2.8 | 1 | 1999 to 2032 | 369, 380 | 0 |
| ff_low_hot | 4.84 / 3.34 | 2.7 | 16 | 7.0 | 2.3 | 1 | 1613 to 1647 | 369, 380 | 0 |
| tt_low | 5.64 / 4.12 | 0.3 | 14 | 7.0 | 3.3 | 1 | 1631 to 1665 | 381, 392 | 0 |
| tt_high | 5.12 / 3.68 | 1.3 | 15 | 4.8 | 2.3 | 1 | 1994 to 2026 | 381, 392 | 0 |
| ss_rc_low | 6.68 / 5.64 | -0.8 | 11 | 6.8 | 6.0 | 1 | 1602 to 1657 | 391, 402 | 0 |
| ff_rc_high | 4.44 / 2.82 | 3.3 | 18 | 5.4 | 1.7 | 1 | 1968 to 2007 | 369, 380 | 0 |

Every row of these benches is met at every crossing. Note the following:
- The largest step, 6.68 % of VDD, comes with the MIM capacitors low at ss (ss_rc_low), where
  the loop from the replica's flip to the fall of RWL is also the longest share of the pulse
  (6.0 %). The same loop share is over its 5 % aim at ss (5.4 %) in CI; see the design review,
  D4.
- At ff and -40 C (ff_cold) the pulse is 3.2 ns, the shortest seen, under four transit times
  of the read device by either reading in doc/notes/pulse-timer-replica-cell.md. The steps stay
  monotonic and under 8 %.
- The screen's stress width runs from 6.6 ns (ff, 1.98 V) to 13.5 ns (ss, 1.62 V) over these
  runs, and no healthy sample flips.
- The two mismatch runs of the steps bench at ss_rc_low were stopped by signoff after 30
  minutes, on a machine loaded by a CI run with these runs at low priority. The steps rows have
  no samples, and the nominal run at ss_rc_low finished and is the one tabled.

## Macro

Run by `signoff sim sweeps/crossings.toml macro` on the same 7 crossings (the march at 50 MHz,
then a stopped clock).

| Crossing | Errors | Access (ns) | Supply current (uA) | Standby (uA): array, periphery, control |
|---|---|---|---|---|
| ss_hot | 0 | 2.91 | 112.8 | 2.65: 0.05, 0.004, 2.60 |
| ff_cold | 0 | 1.54 | 130.4 | 0.016 |
| ff_low_hot | 0 | 2.38 | 113.8 | 0.26: 0.13, 0.05, 0.08 |
| tt_low | 0 | 2.83 | 104.3 | 0.020 |
| tt_high | 0 | 1.87 | 133.5 | 0.021 |
| ss_rc_low | 0 | 2.89 | 101.6 | 0.091 |
| ff_rc_high | 0 | 1.76 | 146.6 | 0.35: 0.15, 0.08, 0.13 |

The march passes at every crossing, and access stays within 4.0 ns (2.91 ns at ss and 125 C is
the slowest). The access stretch of 2.5 ns is missed at ss_hot, tt_low and ss_rc_low, as at
the slow corners.

The control block drew 2.60 uA with the clock stopped at ss, 1.62 V and 125 C, against 0.08 uA
at ff at the same supply and temperature. Its four delay cells drew it through off pfets in a
leaky corner of the kit's ss model (doc/notes/delay-cell-leak.md). With the delay cells' pfets
at W 0.45 um the control alone draws 0.004 uA there, in a deck of the control with its inputs
low after one clock edge; the macro was not rerun at ss_hot after the change, so the table
above still shows the old figure. The standby row, held at ff, 1.98 V and 125 C, was met in
both cases, and so was 10 uA at every crossing.
