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

The column slice (16 bitcells, the reference cell, precharge with the MIM loads, write driver and
sense amplifier) is drawn in Magic, DRC clean and LVS matched, and its extraction (capacitance
only) replaces the schematic column in every bench that holds a column. The rest (control, row
decoder, replica column, output latches, RWL driver and pulse timer) is still schematic, with
estimated wire loads. "CI run" is one `.ci/run` on a clean clone of commit e85866d, with an empty
HOME (`signoff run` on signoff/column.toml, which ended SIGNOFF PASS, and on
signoff/fenmark.toml, which ended SIGNOFF OPEN on the pending list); "window sweep" is `make
windows`, which is not part of CI.

| Row (limit) | Figure | Corner | Source | Run |
|---|---|---|---|---|
| column_write_read: the column alone writes and reads back 1 and 0 (0 bits) | 0 bits at every corner | all five | extracted column | CI run, column bench |
| function_tt: checkerboard and inverse, whole macro (0 bits) | 0 bits | tt | extracted columns in the macro | CI run, macro bench |
| pattern: the same at every corner (0 bits) | 0 bits at every corner | all five | extracted columns in the macro | CI run, macro bench |
| access: CLK to DOUT within 10 % (4.0 ns) | 2.04 ns tt, 3.36 ns ss, 1.65 ns ff, 2.55 ns sf, 2.47 ns fs | all five | extracted columns in the macro | CI run, macro bench |
| access_stretch (2.5 ns, stretch) | met at tt, ff and fs; 2.55 ns at sf and 3.36 ns at ss | all five | extracted columns in the macro | CI run, macro bench |
| supply_current, 50 MHz read/write (200 uA) | 174.4 uA | tt | extracted columns in the macro | CI run, macro bench |
| standby, clock stopped (10 uA) | 0.35 uA | ff, 1.98 V, 125 C | extracted columns in the macro | CI run, macro bench |
| screen_tt_healthy, whole macro (0 cells) | 0 cells | tt, code 12 | extracted columns; the planted column schematic | CI run, wlpt bench |
| screen_tt_defect, whole macro (at least 1) | 1 (Q side 1, QB side 1) | tt, code 12 | extracted columns; the planted column schematic | CI run, wlpt bench |
| sense_margin_read0 / read1, mean - 3 sigma (20 mV) | 209 mV / 172 mV; split at SAE 522 mV / 498 mV on average, 284 mV / 317 mV in the worst sample | ss, 40 samples | extracted column, schematic control and replica | CI run, sense bench |
| read_snm, mean - 3 sigma (80 mV) | 296 mV at sf (worst) | 1.62 V, 125 C, 40 samples each | schematic bitcell | CI run, snm bench |
| step_size (8 % of VDD) | 5.88 % at fs; first step 5.30 % at ss | all five | extracted column | CI run, steps bench |
| step_monotonic (at least 0) | 2.84 % at ff | all five | extracted column | CI run, steps bench |
| step_top (at least 90 %) | 99.61 % at ss | all five | extracted column | CI run, steps bench |
| step_bottom (at most 30 %) | 4.44 % at ff (about -10 mV at ss and fs) | all five | extracted column | CI run, steps bench |
| one_pulse_slow_clock (exactly 1, project row) | 1 pulse | all five | extracted column | CI run, steps bench |
| screen_healthy, 40 samples (0 cells) | 0 of 400 samples flip; at the code, the nominal stepped bitline sits at least 61 mV from every corner's window edges (window sweep) | 25 C, 1.62 and 1.98 V | extracted column | CI run, screen bench |
| screen_defect, 500 kohm open (at least 1) | flips at every corner and both supplies | 25 C, 1.62 and 1.98 V | schematic columns with the extraction's wiring | CI run, defect bench |
| screen_defect_q_side, screen_defect_qb_side (at least 1, project rows) | both sides flip at every corner and both supplies | 25 C, 1.62 and 1.98 V | schematic columns with the extraction's wiring | CI run, defect bench |
| screen_defect_200k (stretch) | flips at every corner and both supplies | 25 C, 1.62 and 1.98 V | schematic columns with the extraction's wiring | CI run, defect bench |

The defect columns stay schematic because each open is a bench resistor inside one cell. They
carry the wiring that the extraction gives a bitline and a MIM plate (benches/column_open.sp).

The sense enable now comes from the replica column. The split at SAE at ss fell from the whole
supply (delay chain) to about 0.5 V, which is still far above the architecture's 120 mV budget
(doc/notes/replica-sense-timing.md). The supply current rose from 118.7 uA (schematic, last CI
run before the layout) to 174.4 uA, mostly from the extracted wiring of the row and control
lines (PCH_B alone carries 11.3 fF in each slice).

Each block's shortest bench was also run once at seven crossings of the specification's ranges
(slow and hot, fast and cold, fast at low supply and hot, typical at both supply ends, and the
passives against the transistors), outside CI, on the schematic column and the delay-chain
sense timing. Every row was met there; the runs and one mend that they led to are in
doc/crossings.md. They have not been run again since the column was drawn and the sense timing
changed.

The planted fault `pulldown_at_access_width` (both pull-downs drawn at the access device's
width) is not caught by read_snm: read SNM, mean - 3 sigma, stays at 155 mV at sf with it
(snm bench, 40 samples, schematic). It is kept and listed as a miss in `signoff/pending`. The
planted fault `mim_plate_contact` (no contact on the CTLB load's top plate in the layout script)
is caught by LVS in the column configuration.

## Layout

The slice is 8.00 um wide and 47.78 um tall, with the MIM loads over the whole of it
(doc/column-layout.md, which also lists what is matched and what is not). `make layout` draws it
into build/layout/column.gds, and `make layout-plot` redraws doc/column_layout.png.

## WLPT screen

Each reference pulse ends when the pulse timer's CR reaches the flip level of a replica cell,
the bitcell with its Q-side pull-up left out, so the stepped bitline follows the weakest cell's
flip level over process and supply. The stress word line is timed by the stress path (a flop
cleared by its own timer), so the tester's duty cycle does not move the open's flip level. The
steps bench prints the pulse width, the replica's flip level and CR at the flip beside the step
figures:

| Corner | tpw (ns) | Replica flip level (V) | CR at the flip (V) | Code to 0.3 VDD | Flip to RWL fall (% of tpw) | Step after the flip (% of the step) |
|---|---|---|---|---|---|---|
| tt | 5.66 | 1.019 | 0.795 | 16 | 2.6 | 34 |
| ss | 8.00 | 0.783 | 0.572 | 13 | 5.4 | 24 |
| ff | 5.02 | 1.120 | 0.973 | 18 | 2.0 | 42 |
| sf | 7.70 | 0.967 | 0.767 | 18 | 2.3 | 46 |
| fs | 6.73 | 0.751 | 0.575 | 13 | 4.0 | 23 |

These come from the CI run (steps bench on the extracted column, each corner at its own supply
and temperature). The time from the flip to the fall of RWL_FAR is over the 5 % aim at ss, and
not equal across the corners (doc/notes/pulse-timer-replica-cell.md). The share of each step
that the bitline moves after the flip is far larger than that time share, 23 to 46 %, and it
roughly doubled when the extracted column replaced the schematic one (15 % at tt on the
schematic). We have not traced why. The code table is taken from runs that hold it, so the
screen rows do not depend on it, but the step no longer follows the replica's flip level as
closely as the architecture intends.

The code table, `spice/wlpt_codes.spice`, is written by `scripts/code_table.tcl` from the window
sweep (`make windows`, outside CI): for every corner and screening supply at 25 C, the highest
bitline level at which any of 40 mismatch samples of a healthy cell flips in a stress cycle, the
level at which a 500 kohm open flips, and the steps bench's level after each code. The healthy
cell and the steps run on the extracted column, the opens on schematic columns that carry the
extraction's wiring. The code is the one of the common window that keeps the most margin at the
worst corner:

| Supply | Code | Common window | Least margin to a window edge |
|---|---|---|---|
| 1.62 V | 12 | codes 11 to 12 | 61 mV |
| 1.80 V | 12 | codes 11 to 13 | 91 mV |
| 1.98 V | 13 | codes 12 to 14 | 91 mV |

The schematic column had given codes 11, 11 and 12. The extracted wiring makes each step about
a sixth smaller at tt, which moves every window up by about one code, so each of the old codes
now sits at the edge of its supply's common window.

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

| Bench | What it holds | Runs in CI | Time points at tt | Wall time of one run in CI | Summed wall time in CI |
|---|---|---|---|---|---|
| column | the extracted column alone: 1 and 0 written beside opposite neighbours and read back | 5 | 738 | about 1 s | under 1 min |
| macro | whole macro, march at 50 MHz (second phase even words, then odd), then a stopped clock | 5 | 11,902 | 34 to 41 min | 187 min |
| wlpt | whole macro, one screening pass with planted opens | 1 | 8,298 | 24 min | 24 min |
| sense | one column read at the control block's timing with the replica column, and the sense amplifier's offset | 40 | 486 read, 2,160 search (ss) | 20 to 35 s | 17 min |
| snm | read butterfly of the bitcell | 200 | 1,441 (DC) | 1 s | 2 min |
| steps | two columns (both reference polarities), 63 pulses, then one 10 MHz cycle, and a second timer for the replica's flip level | 5 | 12,548 | 78 to 97 s | 7 min |
| screen | one column, healthy cell, both backgrounds, stress from the stress path | 400 | 5,669 (ff, 1.62 V) | 19 to 28 s | 148 min |
| defect | four columns with 500 k and 200 k opens on each side | 10 | 5,672 (ff, 1.62 V) | 41 to 53 s | 8 min |

The times are from the CI run, where each run shared the 8 cores with seven others, so they are
an upper bound on the CPU of a run. Summed, the runs took 393 minutes. The whole of `make check`
took 50 minutes on 8 cores on a clean clone with an empty HOME, and 391 core-minutes of user
time; a second run on commit b18ea4c, with the same circuits, took 45 minutes and 351
core-minutes and gave the same figures. That is far over the aim of 30 minutes and 120 core-minutes, which a machine with two
cores needs, and the item stays open in `signoff/pending` (doc/notes/ci-time.md). The extracted
wiring made each macro run about half again as long as on the schematic column (24 minutes in
the last CI run before the layout).

The macro and wlpt decks size their steps by the error (trtol=1 and 0.6) rather than by a short
maximum step. At the default trtol the solver flipped a resolving sense latch at ss and stepped
over the pulse timer's replica flip (doc/notes/ss-first-read-trapezoidal.md,
doc/notes/stress-width-solver.md). Reading and expanding the macro's kit devices took about 13 s
of a run and the operating point about 5 s, measured before the layout; the rest is the
transient.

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
