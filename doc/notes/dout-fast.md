# Output latch with one-step drivers

The dout leaf still takes SAT and SAC through two identical input inverters (RST, SET), which
keep the load on the sense nodes the same whatever was read last (dout-latch-offset.md). Behind
them a latch node, DOUT_B, is set and cleared in one step each, and an output inverter drives
the pin:

- SET drives an nfet (MND, W 1.5 um) that pulls DOUT_B low in a read of 1.
- RST drives an inverter (RSTB) whose output gates an hvt pfet (MPD, W 3 um) that pulls DOUT_B
  high in a read of 0.
- A keeper (a minimum inverter from DOUT_B to DK and a feedback inverter with L 1 um) holds
  DOUT_B while SAT and SAC precharge and both drivers are off.
- The output inverter (hvt pfet W 4 um, nfet W 2 um) drives DOUT and its 20 fF at all times.

## What was slow

The old leaf went through a NOR latch, a buffer and an output inverter. Reading 1 took five
stages after SAC (SET, QB, Q, DB, DOUT), and Q rose through two series hvt pfets of W 1 um,
which was the slow edge. Reading 0 took four. The sense amplifier itself is quick: SAT or SAC
crosses half supply about 70 ps after SAE at ss, so nearly all of SAE to DOUT was in the leaf.
Now a read of 1 takes three stages after SAC and a read of 0 four after SAT.

## The first cut drove the pin from the keeper

The first cut made DOUT itself the latch node, a read of 0 two stages after SAT and a read of 1
three after SAC (206 and 266 ps at ss). Between reads only the L 1 um keeper held the pin, so
coupling from a wire beside DOUT in the system could have flipped it. We put the latch behind
an output inverter, which costs one stage (see the table) and leaves the pin driven by W 4 and
W 2 um devices at all times.

## Sizes

The input inverters went from an hvt pfet of W 0.84 to W 1.26 um, which speeds RST and SET
and takes about 4 mV off the 270 mV split across SAT and SAC at SAE. In the first cut wider
drivers gained little: with the pull-up at W 6 um, the pull-down at W 3 um and the inverter's
pull-down at W 2 um the reads took 259 and 208 ps, against 266 and 206 ps. An svt pull-up of L
0.25 um in place of the hvt one (W 4 um) was slower (356 ps against 298 ps), so it stays hvt
at minimum length. Every pfet that is off in standby is hvt (MPIT, MPIC, MPD, MPK, MPF, MPO).
MPS is on in standby.

## Results

SAE to DOUT is taken from SAE rising through half supply to DOUT crossing half supply, in a
scratch copy of the sense deck written by `signoff sim signoff/fenmark.toml sense --corner ss
--samples 0` (extracted column, schematic control and replica, no mismatch) with `meas` lines
added. The bench starts with DOUT low, so the copy presets the latch to give the read of 0 an
edge.

| SAE to DOUT at ss | Old leaf (ps) | First cut, pin on the keeper (ps) | Buffered (ps) |
|---|---|---|---|
| Read 0 (DOUT falls) | 424 | 206 | 314 |
| Read 1 (DOUT rises) | 599 | 266 | 274 |

The buffered figures were taken with the control that opens the row a buffer after go
(go-late-buffer.md); the split at SAE does not enter SAE to DOUT. The recover bench (`signoff
sim` at ss and ff, one extracted column behind the schematic control, row decoder and replica
column) gave these accesses and 0 wrong bits in every run:

| Access | Old leaf | First cut | Buffered, with the faster row |
|---|---|---|---|
| ss | 3.21 ns | 2.84 ns | 2.21 ns |
| ff | 1.61 ns | 1.51 ns | 1.17 ns |

Figures of the first cut alone, against the old leaf, from the same benches:

| Figure | Old leaf | First cut |
|---|---|---|
| Sense offset, no mismatch (8-step search) | 0.39 mV | 0.39 mV |
| Sense offset, DOUT preset low or high (14-step search, scratch deck) | 0.43 mV, 0.43 mV | 0.43 mV, 0.43 mV |
| sense_margin_read0 / read1, ss, 40 samples | 665 / 689 mV | 664.2 / 687.2 mV |
| Leaf supply charge, cycle reading 0 / 1 (scratch sense deck at ss) | 20.9 / 52.0 fC | 19.3 / 64.8 fC |
| Leaf leakage, DOUT low or high (leaf alone at ff, 1.98 V, 125 C) | 8.5 nA, 18.2 nA | 0.5 nA, 12.0 nA |
| Power-up wrong bits, ss | 0 | 0 |

The offset does not move with the stored value, because RST and SET are both low while the
sense amplifier decides, whatever the latch holds. The leaf's charge and leakage were not
measured again for the buffered leaf; its supply current is in the macro bench.

## Trials that failed

- The first measurement of the read of 0 gave 10.6 ns, because DOUT was already low from the
  operating point and only crossed half supply in the next read. We preset the latch in the
  scratch deck.
- The svt pull-up at L 0.25 um described above was slower and was dropped.
