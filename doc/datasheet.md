# Fenmark datasheet

Fenmark is a 256-bit synchronous SRAM hard macro (16 words of 16 bits, one read/write port) in
SKY130 with 1.8 V devices, for an automotive microcontroller. It runs from 1.62 to 1.98 V and
from -40 to 125 C. Each column also carries a word-line pulsing (WLPT) weak-cell screen: a
reference cell with long-channel read devices steps the bitline down in small, programmed steps,
and a stress cycle then shows whether the cell under test can hold its data against that level.
Production test runs the screen at 25 C and finds cells with weak pull-ups without a
high-temperature retention test.

Every input is registered on the rising CLK edge. The rest of the cycle is self-timed, and the
sense amplifiers fire from a replica column. A self-test sequencer in sky130_fd_sc_hd logic
(rtl/wlpt_sequencer.sv) runs the whole screen from one start pulse.

Every figure below names the run that made it and says whether it comes from the extracted
column layout, the schematic or the real-number model. "CI run" is the `.ci/run` named in the
README's results section.

## Pins

| Pin | Direction | Description |
|---|---|---|
| CLK | input | clock; every input is sampled on its rising edge |
| CE | input | chip enable; low is idle and precharges the bitlines |
| WE | input | write enable |
| REF | input | selects the reference row (write of the reference cells, pulse cycles) |
| TM | input | test mode: pulse and stress cycles, and the MIM bitline loads |
| A[3:0] | input | word address |
| DIN[15:0] | input | write data; in a reference-row write, bit i goes to column i's reference cell |
| DOUT[15:0] | output | read data, held until the next read; each drives 20 fF |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

## Operation

| CE | WE | REF | TM | Cycle |
|---|---|---|---|---|
| 0 | x | x | x | idle; bitlines precharged (and the MIM loads, when TM = 1) |
| 1 | 1 | 0 | 0 | write DIN to word A |
| 1 | 0 | 0 | 0 | read word A to DOUT |
| 1 | 1 | 1 | 0 | write DIN to the reference row |
| 1 | 0 | 1 | 0 | no operation: no word line or reference word line opens, nothing is written or sensed (DOUT holds its last value), and precharge waits until the self-timed window ends |
| 1 | 0 | 1 | 1 | pulse: one reference pulse steps a bitline of every column |
| 1 | 0 | 0 | 1 | stress: word A opens on the stepped, floating bitlines |
| 1 | 1 | x | 1 | not used; the macro treats it as idle |

A read or write may follow a pulse or stress cycle straight away. Its inputs must then settle
4 ns before the edge (the recovery setup): the macro precharges the bitlines and releases the
MIM loads while CLK is still low, once the inputs have left test mode and the test cycle's own
pulse or stress row has ended, and the cycle then runs as any other. With later inputs, down to
the 0.5 ns setup of the pins, the read still returns its data, but its word line waits two
delay cells for the precharge, and DOUT comes later (see Timing). Between two test cycles CE
and TM stay high and WE low, as in the screening procedure.

A cell holding 1 has its BL-side node high. A pulse steps the bitline on the side where the
reference cell holds 0. The pulse is held by a latch that is set by CLK and cleared by the pulse
timer, so a pulse cycle gives exactly one pulse whatever the CLK duty cycle (one pulse with CLK
high for 50 ns, steps bench, every corner, extracted column).

## Power-up

Hold CLK and the inputs low while the supply ramps, then give two idle cycles (CE = 0) before
the first access. The mode registers, the test-mode latches, the cycle flop and the pulse latch
have no reset and come up in no set state, so TLOAD, and with it the MIM loads on the bitlines,
may be on until the first CLK edge. In the power-up runs below TLOAD came up low and DOUT at the
supply. The first edge clears the mode registers (TLOAD low) and the idle cycles precharge the
bitlines. DOUT holds no defined value until the first read.

| Run | Ramp | First edge | At the first edge | After two idle cycles, a write of word 3, a read of the unwritten word 12 (either rail), a read of word 3 |
|---|---|---|---|---|
| powerup bench, ss (1.62 V, -40 C) | 0 to VDD in 1 us | 100 ns after the ramp | BL and BLB 1.62 V, TLOAD low, DOUT 1.62 V | 0 wrong bits; TLOAD low by the write |
| powerup bench, ff (1.98 V, 125 C) | 0 to VDD in 1 us | 100 ns after the ramp | BL and BLB 1.98 V, TLOAD low, DOUT 1.98 V | 0 wrong bits; TLOAD low by the write |
| macro bench, every corner | 0 to VDD in 1 ns | 10 ns | not measured | the march from two idle cycles: 0 wrong bits (CI run) |

The powerup bench holds one extracted column behind the schematic control, row decoder, replica
column and reference-row driver, with the other 15 columns as loads (`signoff sim
signoff/fenmark.toml powerup --corner ss`, and ff; the project's row power_up). A ramp faster
than 1 ns, a CLK edge during the ramp and fewer than two idle cycles have not been run.

## Timing

| Corner | Setup (ns) | Hold (ns) | CLK to DOUT (ns) | Cycle shown (ns) |
|---|---|---|---|---|
| tt | 0.16 (WE into the data clock gate) | 0.10 (DIN0) | 1.43 | 20 |
| ss | 0.24 (WE into the data clock gate) | 0.13 (DIN0) | 2.26 | 20 |
| ff | 0.12 (WE into the data clock gate) | 0.09 (DIN0) | 1.21 | 20 |
| sf | 0.17 (WE into the data clock gate) | 0.10 (DIN0) | 1.73 | 20 |
| fs | 0.21 (WE into the data clock gate) | 0.14 (DIN0) | 1.74 | 20 |

- Setup and hold are the latest data edge before CLK, and the earliest after it, at which every
  capture flop still takes the right value within 1.5 ns of the edge. Each is the worst over A0,
  DIN0 (in a write, since the data registers are clocked in writes only), the decoded paths of CE,
  WE, REF and TM into the cycle, pulse, stress, read and write flops, and WE into the data
  registers' clock gate, and the path that sets it is named. They are measured between the 50 %
  points of 100 ps edges driven through 50 ohm (input timing sweep of `make datasheet-runs`, both
  decks, on the circuits of commit eba5516, schematic control block with estimated loads, 3 ps
  resolution). On an earlier control block, the same sweep at tt with a 5 ps in place of a 20 ps
  maximum time step moved no figure by more than one search step. The test-mode latches (test_l,
  tm_l), which follow the pins while CLK is low and close at the edge, are not in the sweep.
- At the pins we specify a setup of 0.5 ns and a hold of 0.5 ns, which leaves room for skew
  between CLK and the inputs in the system.
- CLK to DOUT runs from the 50 % point of CLK until the last DOUT pin that changes has passed
  90 % (rising) or 10 % (falling) of VDD, the worst over every read of the march, with 20 fF on
  each DOUT (CI run, macro bench, extracted columns in the
  macro). The specification's limit is 4.0 ns at every corner.
- A read straight after a pulse or stress cycle has the CLK to DOUT times below, for the last
  DOUT in one column with 20 fF (recover bench in the CI run, one extracted column behind the
  schematic control, row decoder and replica column, at ss and ff; the project's rows
  recover_reads and access_after_test). Writes after a test cycle follow
  the same timing and have not been run apart.

  | Inputs of the read | ss | ff |
  |---|---|---|
  | at least 4 ns before the edge (recovery setup) | 2.29 ns | 1.22 ns |
  | 0.5 ns before the edge | 4.72 ns | 1.90 ns |
  | a read after a read, for comparison | 2.29 ns | 1.22 ns |

- The macro is verified at a 20 ns cycle (50 MHz) with a 50 % duty cycle and inputs changing in
  the middle of the cycle (macro bench, every corner). The sense bench reads two words back to
  back at a 10 ns cycle (ss with 40 mismatch samples in CI, and the crossings), but writes and the
  test-mode cycles have not been run faster than 20 ns, so 20 ns is the minimum cycle.
- The shortest CLK high and low times run are 5 ns each in reads (sense bench) and 10 ns each in
  writes and test cycles (macro, wlpt, recover and powerup benches). We specify 10 ns high and
  10 ns low. A pulse cycle has also been run with CLK high for 50 ns (steps bench), and it still
  gives one pulse.

The corners are those of the specification: tt at 1.80 V and 25 C, ss at 1.62 V and -40 C, ff at
1.98 V and 125 C, sf at 1.62 V and 125 C and fs at 1.62 V and -40 C. In the kit's models fs is
the slow nfet with the fast pfet.

## Supply current

| Figure | Value | Condition | Run |
|---|---|---|---|
| Average current, reads of ascending words alternating with writes of the inverse of the checkerboard at 50 MHz, every read changing all 16 DOUT | 188.8 uA | tt, test load off | CI run, macro bench, extracted columns |
| Standby, clock stopped | 0.37 uA | ff, 1.98 V, 125 C | CI run, macro bench, extracted columns |

The specification's limits are 200 uA at typical and 10 uA. Of the 188.8 uA, the array draws
70.9 uA, the row drivers, sense timing and output stages 54.0 uA and the control block 63.9 uA.
The current at 1.98 V has not been run on the circuits as built (`make crossings` last ran on
commit 265bc99).

## WLPT steps and codes

Each pulse moves the stepped bitline by Iref*tpw/(CBL + CT), where Iref is the reference cell's
read current, CT the MIM load and tpw the pulse width. The pulse ends when the pulse timer's
capacitor reaches the flip level of a replica cell, so the level after k pulses follows the
flip level of a weak cell over process and supply. The steps shrink as the bitline falls,
because the read devices leave saturation.

The code k is fixed for each screening supply and is never set per die:

| Supply | Code k | Codes that serve every corner | Least margin to a window edge |
|---|---|---|---|
| 1.62 V | 12 | 11 to 12 | 58 mV |
| 1.80 V | 12 | 11 to 13 | 92 mV |
| 1.98 V | 13 | 11 to 14 | 105 mV |

The table is spice/wlpt_codes.spice, written by `make codes` from the window sweep (`make
windows`, run on the circuits of commit eba5516): for every corner and supply at 25 C, the highest level at which any of 40
mismatch-sampled healthy cells flips in a real stress cycle, the level at which a 500 kohm
pull-up open flips, and the steps bench's level after each code. The healthy cells and the
steps run on the extracted column, the opens on schematic columns that carry the extraction's
wiring. The code table's own expression gives a supply between the three the code of the nearest one
(1.71 and 1.89 V are the boundaries), but the screen has only been simulated at the three
supplies, so production test should screen at one of them.

![Stepped bitline against the code at each corner, 25 C](datasheet_steps.png)

The dashed lines mark each corner's window: the upper one is the level at which the 500 kohm
open flips, the lower one the highest level at which a healthy cell flips. The steps, per corner
at 25 C (steps sweep of `make windows`, which `make datasheet-runs` repeats, extracted column; the table is printed by
scripts/step_table.tcl):

| Supply | Corner | Code | Largest step (% VDD) | Smallest step (% VDD) | tpw (ns) | Replica flip (V) | Level at the code (V) |
|---|---|---|---|---|---|---|---|
| 1.62 V | tt | 12 | 5.21 | 3.84 | 7.01 | 0.874 | 0.633 |
| 1.62 V | ss | 12 | 5.19 | 3.83 | 9.14 | 0.839 | 0.630 |
| 1.62 V | ff | 12 | 5.23 | 3.82 | 5.42 | 0.912 | 0.633 |
| 1.62 V | sf | 12 | 4.97 | 3.81 | 6.16 | 0.932 | 0.672 |
| 1.62 V | fs | 12 | 5.40 | 4.21 | 7.95 | 0.808 | 0.599 |
| 1.80 V | tt | 12 | 4.90 | 3.48 | 5.62 | 1.017 | 0.766 |
| 1.80 V | ss | 12 | 4.85 | 3.49 | 7.24 | 0.992 | 0.773 |
| 1.80 V | ff | 12 | 4.96 | 3.45 | 4.41 | 1.014 | 0.758 |
| 1.80 V | sf | 12 | 4.75 | 3.47 | 5.05 | 0.983 | 0.798 |
| 1.80 V | fs | 12 | 5.08 | 3.79 | 6.29 | 0.964 | 0.731 |
| 1.98 V | tt | 13 | 4.71 | 3.43 | 4.75 | 1.066 | 0.806 |
| 1.98 V | ss | 13 | 4.64 | 3.18 | 6.05 | 1.075 | 0.820 |
| 1.98 V | ff | 13 | 4.80 | 3.40 | 3.77 | 1.064 | 0.790 |
| 1.98 V | sf | 13 | 4.62 | 3.16 | 4.35 | 1.024 | 0.829 |
| 1.98 V | fs | 13 | 4.84 | 3.43 | 5.23 | 1.102 | 0.776 |

## Production screening procedure

The screen runs at 25 C at each screening supply with that supply's code. For each word A and
background D, then again with the inverse of D:

1. Write D to word A (TM = 0).
2. Write the inverse of D to the reference row (TM = 0).
3. One idle cycle with TM = 1, which precharges the bitlines and the MIM loads.
4. k pulse cycles.
5. One stress cycle of word A.
6. One idle cycle with TM = 0.
7. Read word A. A bit that differs from D is a weak cell.

D is the checkerboard (16'h5555 on even words, 16'hAAAA on odd words), so every cell is stressed
holding 1 and holding 0, once on each side. A pass takes k + 6 cycles and the macro takes 32
passes: 576 cycles at code 12 (11.5 us at 50 MHz) and 608 cycles at code 13 (12.2 us). The
self-test sequencer adds two cycles for its start and its last check.

A fail means that a cell lost its data while its word line was open on a bitline held at the
screen level. No healthy cell flips there (none of 40 mismatch samples at any corner and at 1.62
and 1.98 V, screen bench in CI; the window sweep adds 1.80 V), so a fail marks a cell whose
pull-up is too weak to hold a 1 against that level. The part is rejected, because the macro has
no redundancy. The sequencer reports fail and the first failing word; the failing bits are those
of the read that differ from the background.

What the screen detects, on the benches named:
- A 500 kohm open in either pull-up, at every corner and at 1.62 and 1.98 V (defect bench,
  schematic columns with the extraction's wiring), and in the whole macro at tt (wlpt bench).
- A 200 kohm open in either pull-up, at the same corners and supplies (defect bench; the
  specification's stretch row).

What it does not detect:
- Opens below 200 kohm, which have not been simulated.
- Defects in the pull-down or access devices, and bridges between the storage nodes. The stress
  pulls a cell's high node down through its access device, so it tests only the pull-up.
- Defects in a column's reference cell or MIM loads, or in the shared pulse timer. They move or
  remove the stepped level, and neither the screen nor the march checks the reference row.
- Retention and leakage at high temperature, which the screen does not exercise.

## Self-test sequencer

The sequencer issues exactly the procedure above. The code comes in on pins from the code table,
so one sequencer serves every supply.

| Pin | Direction | Description |
|---|---|---|
| clk | input | the macro's CLK |
| rst_n | input | asynchronous reset, active low; it ends a screen, and every output is 0 until the next start |
| start | input | a one-cycle pulse starts a screen; ignored while busy |
| code[5:0] | input | k, taken on the edge that accepts start and held by the sequencer to the end of the screen |
| dout[15:0] | input | the macro's DOUT |
| ce, we, ref_row, tm, addr[3:0], din[15:0] | output | the macro's pins, each straight from a flip-flop |
| busy | output | high from start to the last check |
| done | output | high once a screen has finished, until the next start |
| fail | output | a weak cell was found |
| fail_addr[3:0] | output | the first failing word |

The sequencer is synthesised with Yosys and placed and routed by the stock OpenROAD flow on
sky130_fd_sc_hd at 50 MHz: 276 cells of 2,935 um2 in a core of 79.6 x 76.2 um, routed with no DRC
marker and no antenna violation. With a 5 % derate the worst setup slack is 10.54 ns
(ss_n40C_1v60) and the worst hold slack 0.098 ns (ff_n40C_1v95). Its outputs must settle 3.0 ns
before CLK and hold 0.5 ns after it, the setup and hold asked at the macro's pins above. These
figures come from `signoff sim signoff/fenmark.toml flow` on commit 5fa69fe, not from the CI run.

In Icarus (logic bench at tt, with the column model's parameters from block simulations of the
extracted column): the full march on the model macro with a no-op before each read of its last
pass, screens at the 1.80 V code with every cell healthy (no fail) and with weak cells planted
(fail, and the first weak word as fail_addr), screens at codes 0, 1 and 63 with the code pins
moving during each screen, and a monitor of every pass's cycles gave 0 failed checks. The reset
test resets the sequencer from idle and in the middle of a screen (a pulse cycle, the stress cycle
and a read); no output was x or z, and every output stayed at its idle value for 80 cycles after
each release, both on the RTL and on the flow's final netlist in the kit's cell models. These
come from `signoff sim` of the logic bench at tt and of the flow bench on commit 5fa69fe, not from
the CI run. The model itself
agrees with the transistors' stepped bitline within 20.6 to 28.8 mV over codes 0 to 63 at the
five corners (model bench, extracted column).

## Read waveform

![Read of a 0 and a 1 at ss](datasheet_read_ss.png)

The read of word 0 (holding 0) and then word 1 (holding 1) at ss, 1.62 V and -40 C, at the
sense bench's 10 ns cycle (sense bench, run again with its waveforms written out by
scripts/plot_read.py; extracted column, schematic control and replica column). SAE rises when
the replica column's bitline has fallen, and the word line stays open until the self-timed
chain ends the cycle.

## Layout

The column slice is drawn in Magic, 8.00 um wide and 47.78 um tall, DRC clean and LVS matched
(column configuration in CI). The control block, row decoder, replica column, output latches,
RWL driver and pulse timer are not drawn yet, so the macro has no outline.

![Column slice, whole and without the MIM layers](column_layout.png)

## Verification status

Every row of the specification and of the project, with its figure and the run that made it.
"CI run" is one `.ci/run` on a clean clone of commit 6e6c24a with an empty HOME: signoff ended
SIGNOFF PASS on the drawn column's configuration, and on the macro's every row was met (SIGNOFF
OPEN, for the listed miss of the planted faults).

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

The planted faults `mim_switch_nmos` (caught by the model bench), `pulse_counter_short` and
`phase_not_reset` (logic bench) and `mim_plate_contact` (LVS of the drawn column) are caught in
the CI run.

Not met or not built:
- The planted fault `pulldown_at_access_width` (both pull-downs at the access device's width) is
  not caught: read SNM, mean - 3 sigma, stays at 155 mV at sf with it (snm bench, 40 samples,
  schematic). It is kept as a listed miss.
- CI takes 102 minutes on 8 cores and about 473 core-minutes, against an aim of 30 minutes and
  120 core-minutes.
- The supply current's aim of 150 uA at tt is not reached (188.8 uA on ascending words, against
  the specification's 200 uA).
- Only the column slice is drawn. The control block, row decoder, replica column, output latches,
  RWL driver and pulse timer are schematic with estimated wire loads, and the sequencer's routed
  layout has not been joined to the macro.
