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
| WL0 to WL15, RWL, RWWL, PCH_B, SAR_B, TLOAD, WEN, WEN_B, SAE, ISO_B | metal 1 across the slice | labelled at the left edge |
| CTL load, CTLB load | cap_mim_m3_1, W 7.16 L 24.335 each | y 0.14 to 24.48 and 27.50 to 51.83 |

The sense amplifier's reset (SAR_B) and the precharge (PCH_B) have a metal 1 line each, with no
strap between them in the slice. The control drives them apart (SAR_B follows PCH_B in reads
only), and a metal 2 strap beside BL and BLB under the MIM plate would carry most of a line's
wiring. PCH_B extracts to 2.23 fF of wiring and SAR_B to 2.06 fF.

Each load keeps the area of the architecture's CT (174 um2). The width is the pitch less the
capm spacing to the next slice's load, and the length follows from the area, so the loads reach
4.2 um above the last bitcell. The landings of both top plates sit in the gap between the loads,
at the top of the precharge. The bottom plate is one VSS sheet across the slice, tied to both
VSS tracks.

## Matching

What is drawn alike:
- The sense amplifier's latch pair, isolation pair and tail (two fingers) are mirror images
  about the slice's centre line. SAT and SAC extract to 4.06 fF each.
- The precharge devices, the transmission gates and the hold devices of the two loads are mirror
  images, so BL and BLB see the same junctions.
- The two MIM loads and their leads are one drawing turned by 180 degrees about the landing
  row. CTL and CTLB extract to 20.89 and 20.91 fF of wiring.
- In the bitcell, every device and contact is a mirror image except the cross-coupling.
- The reference cell's two read stacks are one drawing moved by two rows, with the same
  orientation and current direction.
- PCH_B and SAR_B cross the slice whole, so each bitline sees 0.16 fF to PCH_B and 0.09 fF to
  SAR_B.

What is not:
- The bitcell's cross-coupling. Q reaches the right gate through a poly tab in the centre, QB
  the left gate over a metal 1 jumper. Q carries 1.11 fF and QB 1.56 fF of wiring, and couples
  0.14 fF and 0.42 fF to WL.
- The reference cell's surroundings. The BL stack faces the RWL contact row and the BLB stack
  faces the storage cell, and a metal 1 strap joins the third read row to BLB. RWL couples
  0.32 fF to BL and 0.59 fF to BLB.
- BL and BLB carry 16.77 and 17.83 fF of wiring in all. The 1.06 fF difference comes from the
  reference cell, the write driver's WEN and WEN_B lines and the bitcell's VDD contacts.
- No dummy devices are drawn in the sense amplifier. A dummy on the latch diffusion would be a
  device that the schematic does not hold, so the mirror image and the shared tail stand in.

## Extraction

The figures above are from `signoff extract signoff/column.toml column` (Magic, capacitance
only, the flattened slice). Each load's plate carries 19.4 fF to VSS. Most of it is Magic's
metal 4 to metal 3 overlap over the capacitor, where the top plate lies between the two on the
same net, so about 18 fF of it is probably counted twice (an estimate from the tech file's
coefficients; no other extractor was run). It is the same on both loads and we left it in, so
the benches see about 5 % more bitline load in test mode than the drawing holds.
