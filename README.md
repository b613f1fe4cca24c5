# Fenmark

Fenmark is a 256-bit synchronous SRAM hard macro (16 words of 16 bits, one port) for an
automotive microcontroller, built on the SkyWater SKY130 kit with 1.8 V devices. Besides
ordinary reads and writes it carries a programmable weak-overwrite screen based on word-line
pulsing (WLPT): every column has a reference cell with long-channel read devices and a
switchable MIM load, so that production test can find cells with weak pull-ups at 25 C,
without a long high-temperature retention test.

The macro runs from 1.62 to 1.98 V and from -40 to 125 C. All inputs are registered on the
rising CLK edge, and the rest of the cycle is self-timed. A delay chain sets the word-line
width, the write pulse and the start of precharge. The sense amplifiers fire from a replica
column beside the array, whose 16 cells read 0 onto a bitline with a real bitline's load, so
the sense enable follows the bitline over corners (doc/notes/replica-sense-timing.md).

```
             +---------+ WL[15:0] RWL RWWL +-----------------------------------------+
 ADDR[3:0] ->|         |------------------>| 16 column slices                        |
 CE WE REF ->| control |                   |  16 bitcells and a reference cell       |
 TM        ->| and row |  PCH_B TLOAD WEN  |  precharge, equaliser, MIM load switch  |
 CLK ------->| decoder |------------------>|  cross-coupled write driver             |
             +---------+  SAE ISO_B        |  latch sense amplifier with isolation   |-> DOUT[15:0]
 DIN[15:0] ------------------------------->|  output latch and driver                |
                                           +-----------------------------------------+
```

## Results

Every figure below comes from the schematic (xschem leaves with estimated wire loads, SPICE
above them), simulated in ngspice. No layout exists yet, so nothing here is extracted. "CI run"
is one `.ci/run` on a clean clone of the commit that holds the present circuits (`signoff run
signoff/fenmark.toml`); the macro and sense rows are from the second such run, after the delay cell's
change (doc/notes/delay-cell-leak.md); the other rows are from the first, and the steps, snm,
screen and wlpt figures were compared in the second and agree to the digits shown; "window sweep" is `make windows`, which is not part of CI. Since the sense enable moved to the replica column, the access and sense_margin rows at ss (and access at fs) come from `signoff sim` runs of the present circuits, and the other macro rows have not been rerun at every corner since; no CI run holds that change yet.

| Row (limit) | Figure | Corner | Run |
|---|---|---|---|
| function_tt: checkerboard and inverse, whole macro (0 bits) | 0 bits | tt | CI run, macro bench |
| pattern: the same at every corner (0 bits) | 0 bits at every corner | all five | CI run, macro bench |
| access: CLK to DOUT within 10 % (4.0 ns) | 3.06 ns ss, 2.26 ns fs with the replica sense timing; with the delay chain 2.24 ns tt, 3.64 ns ss, 1.77 ns ff, 2.86 ns sf, 2.67 ns fs | ss, fs; all five before | signoff sim, macro bench at ss and fs; CI run before |
| access_stretch (2.5 ns, stretch) | met at tt and ff; 2.67 to 3.64 ns at ss, sf, fs | all five | CI run, macro bench |
| supply_current, 50 MHz read/write (200 uA) | 118.7 uA | tt | CI run, macro bench |
| standby, clock stopped (10 uA) | 0.35 uA (array 0.15, periphery 0.08, control 0.13) | ff, 1.98 V, 125 C | CI run, macro bench |
| screen_tt_healthy, whole macro (0 cells) | 0 cells | tt, code 11 | CI run, wlpt bench |
| screen_tt_defect, whole macro (at least 1) | 1 (Q side 1, QB side 1) | tt, code 11 | CI run, wlpt bench |
| sense_margin_read0 / read1, mean - 3 sigma (20 mV) | 352 mV / 396 mV with the replica sense timing (split at SAE 739 mV without mismatch); 1598 / 1603 mV with the delay chain, whose split was the whole supply | ss, 40 samples | signoff sim, sense bench; CI run before |
| read_snm, mean - 3 sigma (80 mV) | 296 mV at sf (worst), 326 ff, 337 tt, 348 ss, 372 fs | 1.62 V, 125 C, 40 samples each | CI run, snm bench |
| step_size (8 % of VDD) | 6.35 % at fs; first step 6.15 % at fs and 6.11 % at ss | all five | CI run, steps bench |
| step_monotonic (at least 0) | 3.00 % at ff | all five | CI run, steps bench |
| step_top (at least 90 %) | 99.86 % at ss | all five | CI run, steps bench |
| step_bottom (at most 30 %) | 3.64 % at ff (about -10 mV at ss and fs) | all five | CI run, steps bench |
| one_pulse_slow_clock (exactly 1, project row) | 1 pulse | all five | CI run, steps bench |
| screen_healthy, 40 samples (0 cells) | 0 of 400 samples flip; at the code, the nominal stepped bitline sits 50 mV or more above every corner's highest healthy flip level (window sweep) | 25 C, 1.62 and 1.98 V | CI run, screen bench |
| screen_defect, 500 kohm open (at least 1) | flips at every corner and both supplies | 25 C, 1.62 and 1.98 V | CI run, defect bench |
| screen_defect_q_side, screen_defect_qb_side (at least 1, project rows) | both sides flip at every corner and both supplies | 25 C, 1.62 and 1.98 V | CI run, defect bench |
| screen_defect_200k (stretch) | flips at every corner and both supplies | 25 C, 1.62 and 1.98 V | CI run, defect bench |

Each block's shortest bench was also run once at seven crossings of the specification's ranges
(slow and hot, fast and cold, fast at low supply and hot, typical at both supply ends, and the
passives against the transistors), outside CI. Every row was met there; the runs and one mend
that they led to are in doc/crossings.md.

The planted fault `pulldown_at_access_width` (both pull-downs drawn at the access device's
width) is not caught by read_snm: read SNM, mean - 3 sigma, stays at 155 mV at sf with it
(snm bench, 40 samples, schematic). It is kept and listed as a miss in `signoff/pending`.

## WLPT screen

Each reference pulse ends when the pulse timer's CR reaches the flip level of a replica cell,
the bitcell with its Q-side pull-up left out, so the stepped bitline follows the weakest cell's
flip level over process and supply. The stress word line is timed by the stress path (a flop
cleared by its own timer), so the tester's duty cycle does not move the open's flip level. The
steps bench prints the pulse width, the replica's flip level and CR at the flip beside the step
figures:

| Corner | tpw (ns) | Replica flip level (V) | CR at the flip (V) | Code to 0.3 VDD | Flip to RWL fall (% of tpw) |
|---|---|---|---|---|---|
| tt | 5.66 | 1.019 | 0.794 | 14 | 2.6 |
| ss | 8.00 | 0.783 | 0.573 | 12 | 5.4 |
| ff | 5.02 | 1.119 | 0.974 | 17 | 2.0 |
| sf | 7.70 | 0.967 | 0.767 | 16 | 2.3 |
| fs | 6.73 | 0.751 | 0.575 | 12 | 4.0 |

These come from the CI run (steps bench, each corner at its own supply and temperature). The
time from the flip to the fall of RWL_FAR is over the 5 % aim at ss, and not equal across the
corners (doc/notes/pulse-timer-replica-cell.md).

The code table, `spice/wlpt_codes.spice`, is written by `scripts/code_table.tcl` from the window
sweep: for every corner and screening supply at 25 C, the highest bitline level at which any of
40 mismatch samples of a healthy cell flips in a stress cycle, the level at which a 500 kohm
open flips, and the steps bench's level after each code. The code is the one of the common
window that keeps the most margin at the worst corner:

| Supply | Code | Common window | Least margin to a window edge |
|---|---|---|---|
| 1.62 V | 11 | codes 10 to 11 | 50 mV (sf, healthy side) |
| 1.80 V | 11 | codes 11 to 12 | 68 mV (ss, open side) |
| 1.98 V | 12 | codes 11 to 12 | 67 mV (sf, healthy side) |

Rows not met, and parts not yet built, are listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, xschem,
Magic, Netgen, KLayout, Tcl and GNU make. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing check is on the pending list; it is not a
sign-off.

## Commands

The main job at the typical corner (the march and the screening pass on the whole macro):

    make typical

The tests (netlists from source, unit tests of the project's measurements, then
`signoff run` on each configuration in `signoff/`, then the pending list):

    make check

`.ci/run` installs what a fresh machine lacks and calls `make check`.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by signoff at the corners and samples
of its rows, one ngspice thread a run. Time points are for one run at tt.

| Bench | What it holds | Runs in CI | Time points at tt | Wall time of one run in CI |
|---|---|---|---|---|
| macro | whole macro, march at 50 MHz (second phase even words, then odd), then a stopped clock | 5 | 12,628 | 24 min (19 to 27) |
| wlpt | whole macro, one screening pass with planted opens | 1 | 8,018 | 15 min |
| sense | one column read at the control block's timing, and the sense amplifier's offset | 40 | 490 read, 2,168 search | 16 s |
| snm | read butterfly of the bitcell | 200 | 1,441 (DC) | 1 s |
| steps | two columns (both reference polarities), 63 pulses, then one 10 MHz cycle, and a second timer for the replica's flip level | 5 | 12,520 | 92 s |
| screen | one column, healthy cell, both backgrounds, stress from the stress path | 400 | 5,274 (1.62 V) | 29 s |
| defect | four columns with 500 k and 200 k opens on each side | 10 | 5,308 (1.62 V) | 48 s |

The times are from the CI run, on 8 cores that it shared with other simulations, so they are
an upper bound on the CPU of a run. Summed, the runs took
about 360 core-minutes: screen 195, macro 121, wlpt 15, sense 11, defect 8, steps 8 and snm 2.
That is far over the 120-minute aim for CI on two cores; the screen's 400 runs and the five
macro runs are the long poles, and the item stays open in `signoff/pending`. The whole of
`make check` took 47 minutes on 8 cores on a clean clone with an empty HOME (351 core-minutes
of user time), and 40 minutes (310 core-minutes) in a second run with the machine to itself,
over the 30-minute aim (doc/notes/ci-time.md).

The macro and wlpt decks size their steps by the error (trtol=1 and 0.6) rather than by a short
maximum step. At the default trtol the solver flipped a resolving sense latch at ss and stepped
over the pulse timer's replica flip (doc/notes/ss-first-read-trapezoidal.md,
doc/notes/stress-width-solver.md). Reading and expanding the macro's 3,400 kit devices takes
about 13 s of a run and the operating point about 5 s; the rest is the transient.

## Longer sweeps

These are make targets outside CI. Their results are recorded where named.

| Target | What it runs | Recorded in |
|---|---|---|
| `make windows` | the healthy cell's flip level in a stress cycle over 40 samples, the 500 kohm opens' flip level, and the steps bench, at every corner and screening supply at 25 C (sweeps/window.toml, about 630 runs) | `spice/wlpt_codes.spice`, through `make codes` |
| `make codes` | writes the code table from the runs of `make windows` | `spice/wlpt_codes.spice` |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges (sweeps/crossings.toml) | `doc/crossings.md` |

The flips bench (a quasi-static bitline ramp on a healthy cell, a 500 kohm open and an open
pull-up) is in the configuration without a row, for the bitcell's sizing
(doc/notes/bitcell-window.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: bitcell, refcell, precharge, write_driver, sense_amp, dout, wl_driver, rwl_driver, pulse_timer, stress_timer, delay_cell, replica_cell, sense_timer |
| `layout/` | the Tcl script that draws the column slice in Magic |
| `spice/` | hand-written SPICE above the leaves: control, stress path, column, array, replica column, macro, and the WLPT code table |
| `benches/` | testbenches, their measurements and shared fixtures |
| `scripts/` | Tcl: cycle lists and stimulus of the macro benches, defect cells, the reference-cell load, the planted-defect macro and the code table; the layout plot (Python, for KLayout) |
| `signoff/` | the configurations (macro, drawn column), the locked limits and the pending list |
| `sweeps/` | configurations of the longer sweeps, run by make targets and never by CI |
| `tests/` | unit tests of the measurements; `tests/cases/` holds their inputs |
| `doc/` | the design review table, the layout note and plot, the crossings and notes on design failures |
