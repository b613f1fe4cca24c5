# Sense enable from a replica bitline

SAE used to follow go_late by a delay cell and three buffers, then an and2 and two more
buffers to the row. That is a fixed gate delay with no relation to the bitline. At ss it put
SAE 0.90 ns after the word line, while the bitline of a cell reading 0 falls about 4 V/ns there
(120 mV about 0.12 ns after the word line, half the supply by 0.29 ns). The split at SAE was the whole
supply at every corner (sense bench, no mismatch: 1.65 V at ss, 1.83 V at tt).

## Replica column

The replica column stands beside the array (spice/replica.spice) and drives SAE and ISO_B of
all 16 columns:

- 16 replica cells on the replica bitline RBL. Each is the bitcell with the input of its QB-side
  inverter tied to VSS, so QB sits at VDD and Q at 0 and the cell reads 0 through the same
  access device and pull-down as a real cell. Nothing flows while the word line is low.
- All 16 are on the replica word line, which therefore carries a real row's 16 access gates and
  its wiring (42 fF, the 2.4 fF of each slice's extraction and 3 fF to the first slice). It is
  driven by a wl_driver from PR, an and4bb_1 like PA0's predecode gate, with three more wl_drivers
  held off on PR so that PR has the fan-out of a PA line. rd_q takes the place of nref in that
  gate, so the replica opens in reads only.
- RBL carries a real column's periphery (idle except for its precharge and its sense
  amplifier's isolation), 16 access devices and the 18 fF of wiring that the slice's extraction
  gives a bitline, so it has a real bitline's load and the detector's gate besides. It is precharged by PCH_B with the array.
- The sense_timer leaf detects RBL falling with a skewed inverter (trip raised by a W 3 um hvt
  pull-up against a long W 0.42 um pull-down). SAE is the AND of that and the read window
  (READ_B from control, GO_LATE and RD), through a W 16 um hvt driver, and ISO_B closes through a
  driver of the same size from the same node. Every PMOS that is off in standby is hvt.

With 16 cells pulling, RBL falls 16 times as fast as a real bitline, so SAE follows the real
bitline over process, supply and temperature by the cell's own devices. SAE falls with go_late,
a delay cell and three buffers before precharge starts. The delay chain after go_late is
unchanged and now only sets the word-line width, the end of WEN and the start of precharge.

## Results

Sense bench at each corner's own supply and temperature, schematic, no mismatch (`signoff sim
signoff/fenmark.toml sense --corner C --samples 0`), split of the read of 0:

| Corner | WL to SAE, chain (ps) | Split at SAE, chain (mV) | WL to SAE, replica (ps) | Split at SAE, replica (mV) |
|---|---|---|---|---|
| tt | 615 | 1831 | 168 | 760 |
| ss | 901 | 1650 | 275 | 739 |
| ff | 456 | 1990 | 141 | 841 |
| sf | 766 | 1644 | 205 | 737 |
| fs | 695 | 1652 | 229 | 714 |

At ss over 40 mismatch samples (`signoff sim signoff/fenmark.toml sense --corner ss`) the
margins, mean - 3 sigma, are 352 mV reading 0 and 396 mV reading 1, against 20 mV. The split
spreads more than before (sigma 143 mV on the low bitline) because it now depends on the read
current of the sampled cell instead of being the full supply.

The whole macro (`signoff sim signoff/fenmark.toml macro --corner C`, schematic) wrote and read
the march with 0 errors at ss and fs, the two corners run:

| Corner | Access, replica (ns) | Access, chain, last CI run (ns) | Supply current (uA) | Time points |
|---|---|---|---|---|
| ss | 3.06 | 3.64 | 107 | 13,709 |
| fs | 2.26 | 2.67 | 110 | 13,335 |

The replica column alone, idle at ff, 1.98 V and 125 C, draws 14 nA (a transient of the
replica column in a deck outside the project).

## Why the split is not near 120 mV

From RBL at half supply to SAE at half supply takes 226 ps at ss (139 to 193 ps at the other
corners, sense bench, no mismatch): the detector, the NAND and the driver into about 85 fF. The
real bitline falls by most of the split in that time. A 120 mV split would need SAE about
0.12 ns after the word line, which no path of three gates after the replica can give. It could
only come from opening the replica word line ahead of the real rows, which gives up the
tracking. The architecture's budget assumed a read current of 20 uA at ss, while the cell
draws about 100 uA there (4 V/ns on about 25 fF).

The figures above were taken with 12 fF of wire on both the replica word line and the real rows,
before the column was drawn. The drawn slice puts 2.4 fF of wiring on each word line, so the
replica word line now carries 42 fF, as a real row does.

## Isolation

Isolation now closes 17 to 30 ps after SAE rises instead of three gates ahead of it (sense
bench, no mismatch). The earlier failure with both on one edge (see the note on sensing before
isolation) came from a bitline that was already at 0 V. At SAE the low bitline is now at least
0.56 V at ss over 40 samples, and every read in the sense bench and in the macro bench at ss and fs
returned its data.
