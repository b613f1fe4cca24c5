# Closing the read row at SAE

In a read the row now closes at SAE at the row driver, and isolation closes just ahead of
SAE. Before this change the word line stayed open about 2.75 ns after SAE at ss, the low
bitline ran to 0 V, and the sense bench printed a lowest bitline of -87.6 mV (ss, no mismatch).

## Design

The sense timer has a new output, ROW_EN. It is a copy of the SAE_B gate (NAND of FIRED and
the read window WIN) with its own drivers, so it falls as SAE rises and SAE_B keeps its load.
ROW_EN is high outside reads, so writes, stress cycles and pulse cycles (READ_B high) keep
their own word-line width. The replica column passes ROW_EN to the 16 row drivers and to its
own four drivers, so the replica row closes exactly as the real rows do.

The row driver became a three-input NAND with EN at the foot of the stack. EN is high before
the address arrives, so the extra device adds no edge of its own to the word line's rise.

| Device | Before | After | Reason |
|---|---|---|---|
| wl_driver MNA (PA) | nfet W 0.84 | nfet W 0.84 | PA keeps its load |
| wl_driver MNB (PB) | nfet W 0.84 | nfet W 1.68 | three-high stack pulls WLB down as the old pair did |
| wl_driver MNE (EN), new | | nfet W 1.68 | foot of the stack |
| wl_driver MPE (EN), new | | pfet_01v8_hvt W 5 | lifts WLB at SAE; off in standby |
| wl_driver MNW | nfet W 1 | nfet W 3 | pulls about 80 fF of row down |
| sense_timer MNF | nfet W 1 | nfet W 2 | FIRED_B falls earlier, so ISO_B leads SAE |
| sense_timer MNR1, MNR2, new | | nfet W 5, series | ROW_EN fall, about 210 fF |
| sense_timer MPR1 (FIRED), new | | pfet_01v8_hvt W 1 | NAND pull-up |
| sense_timer MPR2 (WIN), new | | pfet_01v8_hvt W 4 | ROW_EN high within 0.5 ns at ss after a read, ready for a write |

ROW_EN carries 10 fF of wire (cwire_row_en) inside the replica column, so the macro, the sense
bench and the read path fixture all see it. The benches that drive a row from a source
(column, window and wlpt stimulus) tie EN to VDD.

## Results

Every figure below is from the plain read of the sense bench (no mismatch, schematic
periphery with the extracted column). Times are 50 % crossings. The figures after the change
come from `signoff sim signoff/fenmark.toml sense --corner <c> --samples 0`. The SAE, ISO_B,
DOUT and word-line times were measured on a copy of the same run's deck with extra
measurements. At ff and fs the figures before the change come from that deck with the parent
commit's netlists and bench body, not from a signoff run.

| Figure (read 0 / read 1) | ss before | ss after | ff before | ff after | fs before | fs after |
|---|---|---|---|---|---|---|
| bl_min_mv | -87.6 | -1.5 | -49.7 | 105.5 | -80.0 | 166.8 |
| WL rise to SAE (ps) | 291 / 286 | 341 / 337 | 173 / 172 | 190 / 190 | 223 / 226 | 268 / 267 |
| SAE after the CLK edge starts (ns) | 1.798 / 1.782 | 1.891 / 1.878 | 0.982 / 0.979 | 1.024 / 1.020 | 1.411 / 1.409 | 1.486 / 1.481 |
| SAE to DOUT (ps) | 313 / 274 | 316 / 273 | 183 / 167 | 158 / 167 | 246 / 214 | 240 / 204 |
| ISO_B rise after SAE (ps) | 30 / 31 | -20 / -24 | 14 / 15 | -21 / -24 | 25 / 25 | -16 / -13 |
| Word line falls after SAE (ns) | 2.755 / 2.750 | 0.181 / 0.182 | 1.248 / 1.254 | 0.181 / 0.181 | 1.849 / 1.852 | 0.149 / 0.148 |
| Split at SAE (mV) | 967 / 922 | 1197 / 1156 | | | | |

SAE and DOUT come about 95 ps later at ss, 40 ps at ff and 70 ps at fs. About 40 ps of this
is the word line's later rise (more gate and drain on WLB from MPE and MNW), and the rest is
the extra load on FIRED. The recover bench at ss (`signoff sim signoff/fenmark.toml recover --corner ss`, one
extracted column behind the schematic control, row decoder and replica column) gave:

| Figure | Before | After |
|---|---|---|
| access_ns | 2.21 ns | 2.31 ns |
| access_after_test_ns | | 2.31 ns |
| errors, read_after_test, dout_disturbs | 0 | 0, 0, 0 |

The figure before is from the note Output latch with one-step drivers. The access limit is
2.5 ns, so about 0.19 ns is left at ss. `make unit-tests` passed.

At ss the low bitline still reaches 75 mV before the row is closed, because the cell
discharges it by about 4 V/ns near SAE. The undershoot that remains comes from the word line's
fall and then the precharge's start, each about 20 to 70 mV.

## Failed attempt

We first took SAE_B from ISO_B (a NAND3 of ISO_B, FIRED and WIN), so that SAE could not fire
before isolation closed, and drove ROW_EN by an inverter from SAE, with MPE at W 1.26 um. SAE
came 310 ps later at ss, the bitline was at 53 mV when SAE fired, and bl_min_mv was -95.5 mV.
ROW_EN took 250 ps to lift WLB through the small hvt pfet, so the row closed 470 ps after SAE.
The 1.26 um MNA had also slowed PA and the replica's word line by 50 ps. We went back to the
NAND2 for SAE_B, moved ROW_EN to a copy of it, kept MNA at 0.84 um and widened MPE and MNW.

ISO_B is now ahead of SAE by 13 to 24 ps only, set by sizing, not by an interlock. Note that a
PMOS isolation device cannot pull a bitline below about its own threshold, so once the row is
closed early the latch has little effect on the low bitline.

## Supply current

The sense bench's average supply current at ss (1 to 21 ns, two reads) rose from 194 to
225 uA. ROW_EN switches the gates of 20 drivers (about 210 fF) in each read, and at ss the low
bitline still swings to about 75 mV before the row closes, so the row gating costs more than
it saves. The macro bench at tt (`signoff sim signoff/fenmark.toml macro --corner tt`, both
runs with two buf_16 on PCH_B) agrees:

| Supply current at tt | Before | After |
|---|---|---|
| array | 76.6 uA | 71.9 uA |
| periphery (row drivers, sense timer, output latches) | 29.4 uA | 38.9 uA |
| control | 85.1 uA | 84.9 uA |
| whole macro | 191.0 uA | 195.8 uA |
| access | 1.37 ns | 1.43 ns |

The 150 uA aim will need SAE earlier in the read (a smaller split than the 1.2 V now at SAE),
not only an earlier close. A narrower MPE would take charge off ROW_EN but close the row later.

## Not run

- The recover bench at ff, the column and powerup benches, and the macro and wlpt benches at
  corners other than tt, before the CI run.
- fs and ff figures after the last change (MPR2 from W 1 to W 4), which only moves ROW_EN's
  rise at the end of a read.

The sense margins at ss over 40 samples are in sense-margin-at-latch.md.
