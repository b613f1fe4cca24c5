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
estimated wire loads. "CI run" is one `.ci/run` on a clean clone of commit 6e6c24a with an
empty HOME: `signoff run` on signoff/column.toml ended SIGNOFF PASS, and on signoff/fenmark.toml
all 33 rows were met and the planted faults were caught but for the listed miss (SIGNOFF OPEN).
"Window sweep" is `make
windows`, which is not part of CI.

| Row (limit) | Figure | Corner | Source | Run |
|---|---|---|---|---|
| column_write_read: the column alone writes and reads back 1 and 0 (0 bits) | 0 bits at every corner | all five | extracted column | CI run, column bench |
| function_tt: checkerboard and inverse, whole macro (0 bits) | 0 bits | tt | extracted columns in the macro | CI run, macro bench |
| pattern: the same at every corner (0 bits) | 0 bits at every corner | all five | extracted columns in the macro | CI run, macro bench |
| access: CLK to DOUT within 10 % (4.0 ns) | 1.43 ns tt, 2.26 ns ss, 1.21 ns ff, 1.73 ns sf, 1.74 ns fs | all five | extracted columns in the macro | CI run, macro bench |
| access_stretch (2.5 ns, stretch) | met at every corner, 2.26 ns at ss (worst) | all five | extracted columns in the macro | CI run, macro bench |
| supply_current, 50 MHz read/write (200 uA) | 188.8 uA, reads of ascending words (every read changes all 16 DOUT) alternating with writes of the inverse | tt | extracted columns in the macro | CI run, macro bench |
| standby, clock stopped (10 uA) | 0.37 uA | ff, 1.98 V, 125 C | extracted columns in the macro | CI run, macro bench |
| screen_tt_healthy, whole macro (0 cells) | 0 cells | tt, code 12 | extracted columns; the planted column schematic | CI run, wlpt bench |
| screen_tt_defect, whole macro (at least 1) | 1 (Q side 1, QB side 1) | tt, code 12 | extracted columns; the planted column schematic | CI run, wlpt bench |
| sense_margin_read0 / read1, mean - 3 sigma (20 mV) | 519 mV / 176 mV; split at SAE 0.95 to 1.39 V / 0.98 to 1.31 V over the samples, and the read fails at a split of -337 to 506 mV / -993 to 455 mV (44 mV or less across SAT and SAC) | ss, 40 samples | extracted column, schematic control and replica | CI run, sense bench (failing split searched in the real read timing, doc/notes/sense-margin-at-latch.md) |
| read_snm, mean - 3 sigma (80 mV) | 296 mV at sf (worst) | 1.62 V, 125 C, 40 samples each | schematic bitcell | CI run, snm bench |
| step_size (8 % of VDD) | 5.92 % at fs; first step 5.67 % at ss | all five | extracted column | CI run, steps bench |
| step_monotonic (at least 0) | 2.82 % at ff | all five | extracted column | CI run, steps bench |
| step_top (at least 90 %) | 99.61 % at ss | all five | extracted column | CI run, steps bench |
| step_bottom (at most 30 %) | 4.45 % at ff (-8 and -9 mV at ss and fs) | all five | extracted column | CI run, steps bench |
| one_pulse_slow_clock (exactly 1, project row) | 1 pulse | all five | extracted column | CI run, steps bench |
| screen_healthy, 40 samples (0 cells) | 0 of 400 samples flip; at the code, the nominal stepped bitline sits at least 58 mV from every corner's window edges (window sweep) | 25 C, 1.62 and 1.98 V | extracted column | CI run, screen bench |
| screen_defect, 500 kohm open (at least 1) | flips at every corner and both supplies | 25 C, 1.62 and 1.98 V | schematic columns with the extraction's wiring | CI run, defect bench |
| screen_defect_q_side, screen_defect_qb_side (at least 1, project rows) | both sides flip at every corner and both supplies | 25 C, 1.62 and 1.98 V | schematic columns with the extraction's wiring | CI run, defect bench |
| screen_defect_200k (stretch) | flips at every corner and both supplies | 25 C, 1.62 and 1.98 V | schematic columns with the extraction's wiring | CI run, defect bench |
| model_agreement: column model against the transistors, bitline level after each code 0 to 63 (50 mV) | 27.22 mV tt, 26.13 mV ss, 25.93 mV ff, 20.80 mV sf, 28.50 mV fs | all five | model against the extracted column | CI run, model bench |
| logic_bench: the sequencer's self-checking bench around the model (0 checks) | 0 checks failed | tt | model, with parameters from block simulations of the extracted column | CI run, logic bench |
| logic_reset: sequencer outputs unknown after reset (0 outputs) | 0 outputs | tt | RTL in Icarus | CI run, logic bench |
| logic_reset_idle: output bits away from idle after a reset, also in the middle of a screen (0, project row) | 0 outputs | tt | RTL in Icarus | CI run, logic bench |
| flow_routing: routing violations of the sequencer (0 markers) | 0 markers (0 DRC markers, 0 antenna nets) | sky130_fd_sc_hd | OpenROAD flow, routed layout | CI run, flow bench |
| flow_setup: worst setup slack, slow and fast corners with a 5 % derate (at least 0) | 10.54 ns (13.01 ns at ff_n40C_1v95) | ss_n40C_1v60 | OpenROAD flow, routed layout | CI run, flow bench |
| flow_hold: worst hold slack, the same corners, outputs held 0.5 ns (at least 0) | 0.098 ns (0.408 ns at ss_n40C_1v60) | ff_n40C_1v95 | OpenROAD flow, routed layout | CI run, flow bench |
| flow_reset_final: the reset test on the final netlist, bits unknown or away from idle (0, project row) | 0 outputs | sky130_fd_sc_hd | final netlist in Icarus with the kit's functional cell models | CI run, flow bench |
| power_up: after a 1 us supply ramp and two idle cycles, a write and reads of an unwritten and of the written word (0, project row) | 0 bits | ss and ff | one extracted column behind the schematic control, row decoder and replica column | CI run, powerup bench |
| read_after_test: whole-macro screening pass, reads of a neighbour straight after the pulses and after the stress (0, project row) | 0 bits | tt, code 12 | extracted columns; the planted column schematic | CI run, wlpt bench |
| recover_reads: one column read straight after 12 pulses and after two stresses, with inputs at the falling edge, 4 ns and 0.5 ns before the edge, and the reads after them (0, project row) | 0 bits | ss and ff | one extracted column behind the schematic control, row decoder and replica column | CI run, recover bench |
| access_after_test: CLK to DOUT in a read straight after a test cycle, inputs at least the 4 ns recovery setup before the edge (4.0 ns, project row) | 2.29 ns ss, 1.22 ns ff; with inputs 0.5 ns before the edge 4.72 ns ss, 1.90 ns ff (not held to the row) | ss and ff | one extracted column behind the schematic control, row decoder and replica column | CI run, recover bench |

The read path was shortened and tidied after a review of the built macro:

- Read and write are decoded from the pins and registered in their own flops, and the word line
  follows the cycle flop through a buffer instead of a delay cell. PCH_B is driven by an
  a2111o_4 and a buf_8, which bring its 150 fF up before the row opens
  (doc/notes/go-late-buffer.md, doc/notes/supply-current-ascending.md).
- The row driver's output PMOS is sized for the row's 70 fF (doc/notes/wl-driver-size.md).
- The output latch sets and clears its node in one step each, behind an output inverter that
  drives the pin (doc/notes/dout-fast.md).
- In reads the row closes at SAE at the row driver, and isolation closes just ahead of SAE, so
  the low bitline no longer runs below ground (doc/notes/row-close-at-sae.md).
- The sense margin is taken against the bitline split at which the read fails in the real read
  timing, with the split across SAT and SAC printed beside it
  (doc/notes/sense-margin-at-latch.md).
- Precharge runs after every test cycle: precharge is held off by the test state only while
  the pins, latched while CLK is high, still ask for a test cycle or the stress row or a pulse
  is running, and TLOAD drops with TM on the pins, so a read or write whose inputs leave test
  mode 4 ns before its edge finds precharged bitlines. With later inputs it waits two delay
  cells (doc/notes/recovery-precharge.md).

An earlier redesign of the read path, whose source is lost, is described in
doc/notes/read-path-redesign.md.

The defect columns stay schematic because each open is a bench resistor inside one cell. They
carry the wiring that the extraction gives a bitline and a MIM plate (benches/column_open.sp).

The sense enable comes from the replica column (doc/notes/replica-sense-timing.md). The bitline
of 16 rows is light, and the cell takes it down at about 4 V/ns at ss, so by SAE the split is
0.95 to 1.39 V at ss over 40 samples (CI run), far above the architecture's 120 mV budget, and
a read still swings the low bitline most of the way to ground although the row closes at SAE.

The supply current is taken on ascending words, so that every read changes all 16 DOUT. At tt
the macro draws 188.8 uA there (array 70.9, periphery 54.0, control 63.9 uA; CI run, macro
bench, extracted columns). The precharge line PCH_B carries only the precharge
devices and its own line in each slice, the sense amplifiers' reset SAR_B is released in reads
only, and the data registers are clocked in writes only (doc/notes/supply-current-ascending.md).
The 150 uA aim would need SAE much earlier in the read, which the replica's trip and its chain
of about 0.35 ns at ss do not allow on a bitline this fast.

Each block's shortest bench was also run once at seven crossings of the specification's ranges
(slow and hot, fast and cold, fast at low supply and hot, typical at both supply ends, and the
passives against the transistors), outside CI, on the extracted column with the replica sense
timing, on the circuits of commit 265bc99; the steps and screen benches, which hold the pulse
timer, were run again there on commit 40323d0. Every row held at those benches was met there but
the access stretch (as at the slow corners) and the supply current, a row held at typical only,
which reached 209.8 uA at ff, 1.98 V, 125 C with high RC. The runs, and a mend that an earlier
run on the schematic column led to, are in doc/crossings.md. The crossings have not been run
again on the read path as built, nor on the control and precharge line of the supply-current
repair. The supply current is a row held at typical only.

The planted fault `mim_switch_nmos` (the MIM load switch built as a lone NMOS, in the schematic and
in the layout script) moves the model bench's figure: the load no longer follows the bitline near
VDD, CT reads about 3 fF, and bl_error_mv rises to 354 mV at tt (signoff sim on a patched copy,
extracted column). The planted fault `pulse_counter_short` (the sequencer's pulse counter stops
one short) gives 251 failures in the logic bench at tt (signoff sim on a patched copy). The weak
cell of that bench still flips after 11 pulses, so it is the bench's cycle monitor, which counts
the pulses of every pass, that catches it. Both faults are also caught by the fault check of the CI run.

The planted fault `phase_not_reset` (the sequencer's phase register left out of the reset) passes
logic_reset and logic_bench but misses logic_reset_idle with 22 output bits away from idle after
a reset in a pulse cycle (signoff sim of the logic bench at tt on a patched copy of 5fa69fe). On
the final netlist the phase flops never leave x, and flow_reset_final reads 60 (30 bits unknown,
30 away from idle; signoff sim of the flow bench on the same copy). The CI run caught it.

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
| tt | 5.62 | 1.017 | 0.773 | 16 | 1.1 | 31 |
| ss | 8.05 | 0.783 | 0.531 | 13 | 2.2 | 21 |
| ff | 5.00 | 1.109 | 0.917 | 18 | 0.5 | 5 |
| sf | 7.66 | 0.969 | 0.738 | 18 | 0.8 | 35 |
| fs | 6.77 | 0.750 | 0.561 | 13 | 3.2 | 23 |

These come from the CI run (steps bench on the extracted column, each corner at its own supply
and temperature). The time from the flip to the fall of RWL_FAR is under the 5 % aim at every
corner since the DONE_B pull-down of the pulse timer was widened (5.4 % at ss before,
doc/notes/pulse-timer-loop.md), but it is not equal across the corners. The bench's share of
each step after the flip, 5 to 35 %, is far larger than that time share. One run with
waveforms at tt, before the timer change, showed that it is mostly the falling RWL edge
coupling into the bitline through the long read devices in their linear region, which the
rising edge undoes, so it moves no step. Without that coupling the share after the flip was
under 5 % of the step at tt (doc/notes/after-flip-share.md); the other corners have not been
traced.

The code table, `spice/wlpt_codes.spice`, is written by `scripts/code_table.tcl` from the window
sweep (`make windows`, outside CI): for every corner and screening supply at 25 C, the highest
bitline level at which any of 40 mismatch samples of a healthy cell flips in a stress cycle, the
level at which a 500 kohm open flips, and the steps bench's level after each code. The healthy
cell and the steps run on the extracted column, the opens on schematic columns that carry the
extraction's wiring. The code is the one of the common window that keeps the most margin at the
worst corner (window sweep on the circuits of commit eba5516):

| Supply | Code | Common window | Least margin to a window edge |
|---|---|---|---|
| 1.62 V | 12 | codes 11 to 12 | 58 mV |
| 1.80 V | 12 | codes 11 to 13 | 92 mV |
| 1.98 V | 13 | codes 11 to 14 | 105 mV |

The schematic column had given codes 11, 11 and 12. The extracted wiring makes each step about
a sixth smaller at tt, which moves every window up by about one code, so each of the old codes
now sits at the edge of its supply's common window.

## Column model, sequencer and flow

The column model (rtl/column_model.sv) is a SystemVerilog real-number model of one slice. It
writes, reads and holds, steps the bitline in a pulse cycle by dV/dt = -Iref(V)/(CBL + CT) over
tpw, and flips a cell in a stress cycle when the stepped bitline is below the cell's write trip.
Its parameters come from block simulations that the bench runs at its own corner
(benches/model/, through signoff's netlist of the extracted column): Iref against the bitline
level, tpw, the replica's flip level, a healthy cell's write trip, CT and CBL. Iref is taken as
the charge of one real pulse at each held bitline level over tpw, not as the DC current, because
the long read channels give charge back to the bitline as RWL falls (doc/notes/column-model-agreement.md).
The model bench then runs the steps deck's own stimulus on the transistors and on the model and
prints the largest difference of the two bitline levels over codes 0 to 63 and both reference
polarities.

The self-test sequencer (rtl/wlpt_sequencer.sv) runs the datasheet's screening procedure over
every word with the checkerboard and its inverse, with k from its code pins. The logic bench
(benches/logic.tcl) runs it in Icarus around a 16-column model macro (rtl/macro_model.sv) with
the model's parameters from block simulations at tt: a march of the checkerboard, screens with every
cell healthy and with planted weak cells, and a monitor that checks every pass's cycles. The
march also runs the no-op cycle (CE = 1, WE = 0, REF = 1, TM = 0) and checks that DOUT holds,
and the code pins move during every screen, since the sequencer holds the code taken at start.
A separate reset test (benches/logic_reset.sv) resets the sequencer from idle and in the middle
of a screen, and checks that no output is x or z and that every output stays at its idle value
after each release. The flow bench runs the same test on the final netlist.

The flow bench (benches/flow.tcl) takes the sequencer through Yosys and the stock OpenROAD flow
in $FLOW_HOME on sky130_fd_sc_hd (flow/config.mk, flow/sequencer.sdc) at 50 MHz, then times the
routed layout at ss_n40C_1v60 and at ff_n40C_1v95 with a 5 % derate, one corner at a time with
its own extracted parasitics (flow/sequencer.tcl). It then simulates the reset test on the
final netlist in Icarus with the kit's sky130_fd_sc_hd Verilog models (FUNCTIONAL, with a
unit clock-to-Q delay). The routed sequencer has 276 cells of 2,935 um2 (fill and taps aside)
in a core of 79.6 x 76.2 um (signoff sim of the flow bench on 5fa69fe).

The datasheet (doc/datasheet.md) gives the pins, timing, supply current, steps and code table,
and the screening procedure. Its input setup and hold come from an edge search on the control
block's capture flops (benches/input_timing.sp, schematic) run by `make datasheet-runs`.

Rows not met, and parts not yet built, are listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, xschem,
Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts ($FLOW_HOME), Tcl
and GNU make. `.ci/run` installs Icarus from Debian where it is missing; the column model and the
logic benches also run on Debian's Icarus 12. The datasheet's plots use matplotlib, which `make
datasheet-plots` installs into build/plotenv. Only a run whose last line reads `SIGNOFF PASS` is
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

| Bench | What it holds | Runs in CI | Time points at tt | Wall time of one run in CI | Summed wall time in CI | Peak memory of one run |
|---|---|---|---|---|---|---|
| column | the extracted column alone: 1 and 0 written beside opposite neighbours and read back | 5 | 757 | about 1 s | under 1 min | 0.16 GB |
| macro | whole macro, march at 50 MHz (second phase: ascending reads, each with a write of the inverse), then a stopped clock | 5 | 12,039 | 39 to 45 min | 209 min | 2.87 GB (tt) |
| wlpt | whole macro, one screening pass with planted opens, and reads of a neighbour straight after the pulses and after the stress | 1 | 11,715 | 31 min | 31 min | 2.81 GB |
| powerup | one extracted column behind the control, row decoder and replica column, the other columns as loads: a 1 us supply ramp, two idle cycles, a write and two reads | 2 | 1,448 (ss) | 49 to 65 s | about 2 min | 0.96 GB |
| recover | the same column and control: reads straight after 12 pulses and after two stresses, with the inputs at three setups | 2 | 7,263 (ss) | 277 to 314 s | 10 min | 1.03 GB |
| sense | one column read at the control block's timing with the replica column, the split across SAT and SAC at SAE, the lowest bitline in the two reads, and the bitline split at which each read fails | 40 | 489 to 491 read, up to 3,927 search (ss) | 48 to 76 s | 38 min | 0.58 GB |
| snm | read butterfly of the bitcell | 200 | 1,441 (DC) | 1 s | 2 min | 0.10 GB |
| steps | two columns (both reference polarities), 63 pulses, then one 10 MHz cycle, and a second timer for the replica's flip level | 5 | 12,647 | 67 to 74 s | 6 min | 0.36 GB |
| screen | one column, healthy cell, both backgrounds, stress from the stress path | 400 | 5,709 (ff, 1.62 V, one sample) | 18 to 35 s | 145 min | 0.24 GB |
| defect | four columns with 500 k and 200 k opens on each side | 10 | 5,742 (ff, 1.62 V) | 43 to 57 s | 8 min | 0.56 GB |
| model (command) | block simulations for the column model, the steps deck on the transistors, the model in Icarus | 5 | 12,647 in its steps run | 83 to 90 s | 7 min | 0.41 GB |
| logic (command) | block simulations at tt, the sequencer around the model macro, the reset test, in Icarus | 1 | | 25 s | under 1 min | 0.41 GB |
| flow (command) | the sequencer through Yosys and the stock OpenROAD flow, then timing at two corners and the reset test on the final netlist | 1 | | 97 s | 2 min | 0.60 GB |

The times are from the CI run, where at most five fenmark runs shared the 8 cores (and the
column configuration two more, for its first 35 s), so they are an upper bound on the CPU of a
run. Peak memory is the resident set of one run at the bench's first corner with mismatch off,
measured with /usr/bin/time around `signoff sim` (wlpt at tt and recover at ss on the circuits
of 883e031, macro at tt and sense at ss with mismatch on the read path as built, with two buf_16
on PCH_B). Each whole-macro run holds about 2.8 GB, so `make check` lets at most five fenmark
runs start together (`signoff run -j 5`, fewer on a smaller machine). glibc's malloc asks for
transparent huge pages there (the Makefile sets GLIBC_TUNABLES); with them the macro runs took
39 to 45 minutes each in CI, against 70 to 85 in the run on 6725c5b without them, on the same
circuits (doc/notes/ci-time.md). The machine's used memory, sampled every 20 s with `free`,
stood at 14.4 to 14.5 GB while the macro runs ran; one sample 40 s in read 17.3 GB, with 3.2 GB
in use from before the run began, and 1 s samples over the first 150 s of a second clean-clone
start found at most 14.6 GB. The whole of `make check` took
102 minutes on 8 cores on a clean clone with an empty HOME, and about 473 core-minutes of user
and system time (the machine's CPU counters over the run): the five macro runs took the first
45 minutes, wlpt minutes 39 to 69, the sense samples, steps and the 400 screen runs ended at 86
minutes and recover at 94, and the planted faults took the last 6.5 minutes. That leaves 18
minutes of CI's 120, and it is far over the aim of 30 minutes and 120 core-minutes, which a
machine with two cores needs, so the item stays open in `signoff/pending`.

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
| `make datasheet-runs` | the steps bench at 25 C at every corner and screening supply, a read at ss, and the input setup and hold at every corner (sweeps/timing.toml); prints the datasheet's step table | `doc/datasheet.md` |
| `make datasheet-plots` | the datasheet's plots of the steps and of the read, from those runs | `doc/datasheet_steps.png`, `doc/datasheet_read_ss.png` |
| `make flow` | the flow bench's run on its own, into build/flow | |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges (sweeps/crossings.toml) | `doc/crossings.md` |

The flips bench (a quasi-static bitline ramp on a healthy cell, a 500 kohm open and an open
pull-up) is in the configuration without a row, for the bitcell's sizing
(doc/notes/bitcell-window.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: bitcell, refcell, precharge, write_driver, sense_amp, dout, wl_driver, rwl_driver, pulse_timer, stress_timer, delay_cell, replica_cell, sense_timer |
| `layout/` | the Tcl script that draws the column slice in Magic |
| `rtl/` | SystemVerilog: the self-test sequencer, the column's real-number model and the model macro |
| `flow/` | the sequencer's configuration of the stock OpenROAD flow, its SDC and the timing script |
| `spice/` | hand-written SPICE above the leaves: control, stress path, column, array, replica column, macro, and the WLPT code table |
| `benches/` | testbenches, their measurements and shared fixtures |
| `scripts/` | Tcl: cycle lists and stimulus of the macro benches, defect cells, the reference-cell load, the planted-defect macro, the code table and the datasheet's step table; the plots (Python: KLayout, matplotlib) |
| `signoff/` | the configurations (macro, drawn column), the locked limits and the pending list |
| `sweeps/` | configurations of the longer sweeps, run by make targets and never by CI |
| `tests/` | unit tests of the measurements; `tests/cases/` holds their inputs |
| `doc/` | the datasheet with its plots, the design review table, the layout note and plot, the crossings and notes on design failures |
