# Column slice layout

The column slice is drawn by layout/column.tcl in Magic (`make layout`, which writes
build/layout/column.gds). It is 8.00 um wide and stacks, from the bottom, the sense amplifier
(9.70 um), the write driver (7.00 um), the precharge with the MIM load switches (9.40 um), the
reference cell (4.72 um) and 16 bitcells at a pitch of 1.06 um, 47.78 um in all. The two MIM
loads lie over the whole stack on metal 3 and metal 4. Devices are drawn from layers, with the
schematic's W and L.

![Column slice: whole, and without the MIM layers](column_layout.png)

`make layout-plot` draws the picture above from the GDS (KLayout, outside CI). The slice is on
its side, sense amplifier at the left and word 15 at the right.

## Floor plan

| Item | Layer | Place (slice um) |
|---|---|---|
| BL, BLB | metal 2, full height | x 0.80 to 1.10, 6.90 to 7.20 |
| VDD | metal 2, full height | x 3.70 to 4.30 |
| VSS | metal 2, full height, and the MIM bottom plate | x 2.20 to 2.50, 5.50 to 5.80 |
| SAT, SAC, D | metal 2, leaving the bottom edge | x 3.00, 4.70, 5.94 |
| WL0 to WL15, RWL, RWWL, PCH_B, TLOAD, WEN, WEN_B, SAE, ISO_B | metal 1 across the slice | labelled at the left edge |
| CTL load, CTLB load | cap_mim_m3_1, W 7.16 L 24.335 each | y 0.14 to 24.48 and 27.50 to 51.83 |

The sense amplifier's reset and the precharge both take PCH_B. Two metal 2 straps, one at each
edge of the slice, join the two lines.

Each load keeps the area of the architecture's CT (174 um2). The width is the pitch less the
capm spacing to the next slice's load, and the length follows from the area, so the loads reach
4.2 um above the last bitcell. The landings of both top plates sit in the gap between the loads,
at the top of the precharge. The bottom plate is one VSS sheet across the slice, tied to both
VSS tracks.

## Reference cell

The reference cell holds a storage cell drawn like the bitcell, whose supply row is shared with
word 0, and below it four read rows under one RWL gate 4 um long. Each row is one read unit of
W 0.42 um. Its outer terminal is contacted at the left end and its inner node at the right, so
the current runs the same way in all four rows. From the bottom the rows are:

| Row | Device | Left end | Right end |
|---|---|---|---|
| 1 | MRQ | BL | RQ |
| 2 | MRQB | BLB | RQB |
| 3 | MRQB2 | QB | RQB |
| 4 | MRQ2 | Q | RQ |

In this ABBA order the BL stack (rows 1 and 4) and the BLB stack (rows 2 and 3) share one
centroid, so a linear gradient across the rows moves both stacks' currents alike and the step
on BL stays matched to the step on BLB. A gradient along the rows is common already, because
every row spans the same gate. We chose ABBA over ABAB because ABAB leaves the two centroids a
row pitch (0.69 um) apart, which halves the gradient's effect instead of cancelling it. ABBA
also routes with one crossing. RQB joins the two middle rows directly in local interconnect,
and RQ goes round them in a local interconnect loop beside the rows' right ends (x 5.55 to
5.72), under the VSS track and across nothing but the metal 1 strap from row 2 to BLB. No
metal 2 jumper is needed, and the cell keeps its height of 4.72 um.

## Matching

What is drawn alike:
- The sense amplifier's latch pair, isolation pair and tail (two fingers) are mirror images
  about the slice's centre line. Each isolation device is two hvt fingers of W 1.0 um with the
  sense node between them. The latch nfets, the latch pfets and each isolation pair sit between
  two dummies, off devices whose gate and both sides are tied to the net beside them (SAT or
  SAC on the latch strips, BL or BLB on the isolation strips). Netgen drops such shorted devices,
  so the slice still matches its schematic. SAT and SAC extract to 4.72 fF each.
- The precharge devices, the transmission gates and the hold devices of the two loads are mirror
  images, so BL and BLB see the same junctions.
- The two MIM loads and their leads are one drawing turned by 180 degrees about the landing
  row. CTL and CTLB extract to 20.89 and 20.91 fF of wiring.
- In the bitcell, every device and contact is a mirror image except the cross-coupling.
- The reference cell's two read stacks share one centroid (rows ABBA), and every read row has
  the same orientation and current direction.
- The PCH_B straps are placed at both edges, so each bitline sees 1.90 fF to PCH_B.

What is not:
- The bitcell's cross-coupling. Q reaches the right gate through a poly tab in the centre, QB
  the left gate over a metal 1 jumper. Q carries 1.11 fF and QB 1.56 fF of wiring, and couples
  0.14 fF and 0.42 fF to WL.
- The reference cell's surroundings. Both outer read rows belong to the BL stack, so it alone
  faces the RWL contact row and the storage cell, while the BLB stack has read rows on both
  sides. The strap from row 2 to BLB crosses the whole gate. RWL couples 0.33 fF to BL and
  0.68 fF to BLB. RQ carries 0.51 fF of wiring and RQB 0.25 fF. In the steps bench at tt on
  the extracted column, the stepped BL sits 4.5 mV below the stepped BLB after 12 pulses,
  against 1.8 mV with the rows in AABB order, mostly because of the RQ loop (see the note
  "Wiring of the reference cell's interleaved read rows").
- BL and BLB carry 18.30 and 19.40 fF of wiring in all. The 1.10 fF difference comes from the
  reference cell, the write driver's WEN and WEN_B lines and the bitcell's VDD contacts.
- BL of each slice faces BLB of the next across the slice edge, about 1.0 fF, which the
  extraction of one slice cannot see. The array netlist adds it as a capacitor from BL(i) to
  BLB(i+1).

## Extraction

The figures above are from `signoff extract signoff/column.toml column` (Magic, capacitance
only, the flattened slice). Each load's plate carries 19.4 fF to VSS. Most of it is Magic's
metal 4 to metal 3 overlap over the capacitor, where the top plate lies between the two on the
same net, so about 18 fF of it is probably counted twice (an estimate from the tech file's
coefficients; no other extractor was run). It is the same on both loads and we left it in, so
the benches see about 5 % more bitline load in test mode than the drawing holds.
