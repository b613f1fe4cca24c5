# Fenmark

Fenmark is a 256-bit synchronous SRAM hard macro (16 words of 16 bits, one port) for an
automotive microcontroller, built on the SkyWater SKY130 kit with 1.8 V devices. Besides
ordinary reads and writes it carries a programmable weak-overwrite screen based on word-line
pulsing (WLPT): every column has a reference cell with long-channel read devices and a
switchable MIM load, so that production test can find cells with weak pull-ups at 25 C,
without a long high-temperature retention test.

The macro runs from 1.62 to 1.98 V and from -40 to 125 C. All inputs are registered on the
rising CLK edge, and the rest of the cycle is self-timed.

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
above them), simulated in ngspice by `signoff run signoff/fenmark.toml`. No layout exists
yet, so nothing here is extracted. The run that made each figure is named in its row.

| Row (limit) | Figure | Corner | Run |
|---|---|---|---|
| function_tt: checkerboard and inverse, whole macro (0 bits) | 0 bits | tt | macro bench |
| pattern: the same at every corner (0 bits) | 0 bits at tt, ff, sf, fs; 16 bits at ss (first read of the march) | all five | macro bench |
| access: CLK to DOUT within 10 % (4.0 ns) | 2.40 ns tt, 3.37 ns ss, 1.86 ns ff, 3.05 ns sf, 2.97 ns fs | all five | macro bench |
| access_stretch (2.5 ns, stretch) | met at tt and ff only | all five | macro bench |
| supply_current, 50 MHz read/write (200 uA) | 127.6 uA | tt | macro bench |
| standby, clock stopped (10 uA) | 0.41 uA (array 0.21, periphery 0.07, control 0.12) | ff, 1.98 V, 125 C | macro bench |
| screen_tt_healthy, whole macro (0 cells) | 0 cells | tt, code 15 | wlpt bench |
| screen_tt_defect, whole macro (at least 1) | 1 (Q side 1, QB side 1) | tt, code 15 | wlpt bench |
| sense_margin_read0 / read1, mean - 3 sigma (20 mV) | 1155 mV / 1182 mV; offset within +-29 mV over 40 samples | ss, 40 samples | sense bench |
| read_snm, mean - 3 sigma (80 mV) | 199 mV at sf (worst), 229 ff, 259 tt, 295 ss, 312 fs | 1.62 V, 125 C, 40 samples each | snm bench |
| step_size (8 % of VDD) | 6.35 % at fs (first step 6.15 % at ss and fs) | all five | steps bench |
| step_monotonic (at least 0) | 3.01 % at ff | all five | steps bench |
| step_top (at least 90 %) | 99.86 % at ss | all five | steps bench |
| step_bottom (at most 30 %) | 3.66 % at ff (about -10 mV at ss and fs) | all five | steps bench |
| one_pulse_slow_clock (exactly 1, project row) | 1 pulse | all five | steps bench |
| screen_healthy, 40 samples (0 cells) | 148 of 400 samples flip (sf all, ff most, tt 13 of 80) | 25 C, 1.62 and 1.98 V | screen bench |
| screen_defect, 500 kohm open (at least 1) | flips at tt, ss, ff, sf; not at fs | 25 C, 1.62 and 1.98 V | defect bench |
| screen_defect_200k (stretch) | flips at tt, ss, ff, sf; not at fs | 25 C, 1.62 and 1.98 V | defect bench |

The screen rows above were measured with the first-cut bitcell and pulse timer and have not
been rerun since the timer ends each pulse at a replica cell's flip level. With the new timer the
steps are about 5 % of VDD at tt, and at code 15 a healthy cell flips in the screen bench at tt
(bitline at stress 0.51 V).

The code is 15 pulses at every supply for now, placed at the middle of the window found at
tt (see `spice/wlpt_codes.spice`). The window moves with the process corner and with
mismatch, so one code does not yet serve every corner; the screen rows stay open.

Rows not met, and parts not yet built, are listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command of this workplace, besides ngspice, xschem,
Tcl and GNU make. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing check is on the pending list; it is not a sign-off.

## Commands

The main job at the typical corner (the march and the screening pass on the whole macro):

    make typical

The tests (netlists from source, unit tests of the project's measurements, then
`signoff run` on each configuration in `signoff/`, then the pending list):

    make check

`.ci/run` installs what a fresh machine lacks and calls `make check`.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by signoff at the corners and samples
of its rows. Time points are for one run at tt; wall times are from the CI run below.

| Bench | What it holds | Runs in CI | Time points at tt | Wall time of one run in CI |
|---|---|---|---|---|
| macro | whole macro, march at 50 MHz, then a stopped clock | 5 | 9,584 | 32 min |
| wlpt | whole macro, one screening pass with planted opens | 1 | 6,440 | 20 min |
| sense | one column read at the control block's timing, and the sense amplifier's offset | 40 | 490 read, 2,168 search | 38 s |
| snm | read butterfly of the bitcell | 200 | 1,441 (DC) | 1 s |
| steps | two columns (both reference polarities), 63 pulses, then one 10 MHz cycle, and a second timer for the replica's flip level | 5 | 12,316 | not yet run in CI |
| screen | one column, healthy cell, both backgrounds | 400 | 3,435 | 26 s |
| defect | four columns with 500 k and 200 k opens on each side | 10 | 3,575 | 104 s |

Wall times were read from one CI run on 8 cores with every bench running at once, so they
include sharing the cores. The whole of `make check` took 56 minutes on 8 cores, over the
30-minute aim; the macro runs are the long pole. Reading and expanding the macro's 3,400 kit
devices takes about 13 s of a run and the operating point about 5 s; the rest is the
transient, at about 110 ms a time point (5 to 6 Newton iterations). Since the macro deck sets
trtol=1, which its access figure needs, a run takes 12,761 time points and 23 minutes of one
core at ss, and 14,451 and 26 minutes at tt (schematic). On a machine with two cores `make
check` would pass the 120-minute limit of CI, so cutting the macro's run time is an open item.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: bitcell, refcell, precharge, write_driver, sense_amp, dout, wl_driver, rwl_driver, pulse_timer, delay_cell |
| `spice/` | hand-written SPICE above the leaves: control, column, array, macro, and the WLPT code table |
| `benches/` | testbenches, their measurements and shared fixtures |
| `scripts/` | Tcl: cycle lists and stimulus of the macro benches, defect cells and the planted-defect macro |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements; `tests/cases/` holds their inputs |
| `doc/` | the design review table and notes on design failures |
