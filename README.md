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

@RESULTS@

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
of its rows. Time points and CPU are for one run at tt.

@BENCHES@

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
