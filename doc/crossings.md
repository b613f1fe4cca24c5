# Crossings

Before the corners were taken as closed, each block's shortest bench was run once at the
crossings of the specification's ranges, outside CI, by `make crossings` (corners in
sweeps/crossings.toml), with 2 mismatch samples where a bench's rows have samples. The run
below is on the extracted column, with the sense enable from the replica column; the rest of
the macro is schematic. A first run on the schematic column, with the delay-chain sense timing,
also met every row and led to the delay-cell mend described under Macro.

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

Run by `signoff sim sweeps/crossings.toml snm sense steps screen` on 7 crossings. The step
columns (step sizes to the share of the pulse after the flip) come from the steps bench run
again alone, with the same command, after the DONE_B pull-down of the pulse timer was widened
(doc/notes/pulse-timer-loop.md); each is the worst of the nominal run and the 2 samples. The
screen bench, which holds the pulse timer, was run again the same way (0 healthy flips in every
run). The sense margins and read SNM are from the run before that change; neither bench holds
the pulse timer.

| Crossing | Largest / smallest step (% VDD) | Bitline after 63 pulses (% VDD) | Code to 0.3 VDD | tpw (ns) | Flip to RWL fall (% of tpw) | Pulses in a slow cycle | Sense margins, 2 samples (mV) | Read SNM, 2 samples (mV) | Screen: healthy flips, 4 runs |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 4.76 / 3.14 | 3.3 | 17 | 10.2 | 1.4 | 1 | 306 to 627 | 373, 421 | 0 |
| ff_cold | 4.92 / 3.52 | 0.8 | 16 | 3.2 | 0.8 | 1 | 494 to 845 | 352, 397 | 0 |
| ff_low_hot | 4.52 / 2.93 | 3.3 | 18 | 7.3 | 1.1 | 1 | 325 to 775 | 352, 397 | 0 |
| tt_low | 5.25 / 3.85 | 0.7 | 15 | 7.0 | 1.6 | 1 | 414 to 569 | 363, 410 | 0 |
| tt_high | 4.73 / 3.19 | 2.0 | 17 | 4.7 | 1.0 | 1 | 388 to 733 | 363, 410 | 0 |
| ss_rc_low | 6.24 / 5.17 | -0.7 | 12 | 6.8 | 3.1 | 1 | 244 to 720 | 373, 421 | 0 |
| ff_rc_high | 4.11 / 2.53 | 4.0 | 19 | 5.8 | 0.4 | 1 | 473 to 647 | 352, 397 | 0 |

Every row of these benches is met at every crossing. Note the following:
- The largest step, 6.24 % of VDD, comes with the MIM capacitors low at ss (ss_rc_low), where
  the loop from the replica's flip to the fall of RWL is also the longest share of the pulse
  (3.1 %, 6.0 % before the DONE_B pull-down was widened).
- At ff and -40 C (ff_cold) the pulse is 3.2 ns, the shortest seen, under four transit times
  of the read device by either reading in doc/notes/pulse-timer-replica-cell.md. The steps stay
  monotonic and under 8 %.
- The sense margins are the split at SAE less the offset, per sample. The least, 244 mV at
  ss_rc_low, is far above the 20 mV row.

## Macro

Run by `signoff sim sweeps/crossings.toml macro` on the same 7 crossings (the march at 50 MHz,
then a stopped clock).

| Crossing | Errors | Access (ns) | Supply current (uA) | Standby (uA): array, periphery, control |
|---|---|---|---|---|
| ss_hot | 0 | 3.10 | 159.8 | 0.054: 0.044, 0.006, 0.005 |
| ff_cold | 0 | 1.47 | 192.0 | 0.016 |
| ff_low_hot | 0 | 2.23 | 164.3 | 0.26: 0.12, 0.06, 0.08 |
| tt_low | 0 | 2.58 | 153.7 | 0.018 |
| tt_high | 0 | 1.71 | 195.9 | 0.020 |
| ss_rc_low | 0 | 3.36 | 150.4 | 0.018 |
| ff_rc_high | 0 | 1.65 | 209.8 | 0.35: 0.15, 0.08, 0.12 |

The march passes at every crossing, and access stays within 4.0 ns (3.36 ns at ss_rc_low is the
slowest). The access stretch of 2.5 ns is missed at ss_hot, tt_low and ss_rc_low, as at the slow
corners. The supply current row is held at typical only (174.4 uA in CI); at 1.98 V the macro
draws 192 to 210 uA, over 200 uA at ff with high RC, since the current that charges the row and
control wiring rises with the supply.

In the first run, on the schematic column, the control block drew 2.60 uA with the clock stopped
at ss, 1.62 V and 125 C, against 0.08 uA at ff at the same supply and temperature. Its four delay
cells drew it through off pfets in a leaky corner of the kit's ss model
(doc/notes/delay-cell-leak.md), and their pfets went to W 0.45 um. The run above shows the mend in
the macro: the control draws 0.005 uA there.
