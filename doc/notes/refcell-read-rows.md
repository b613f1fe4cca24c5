# Wiring of the reference cell's interleaved read rows

With the read rows in ABBA order, RQ joins rows 1 and 4 and must pass the two middle rows,
whose inner node is RQB and whose row 2 is strapped across the whole gate to BLB on metal 1.
RQ goes round them in a local interconnect loop at the rows' right ends. The loop raised RQ's
wiring from 0.21 to 0.51 fF, while RQB stayed at 0.25 fF (`signoff extract signoff/column.toml
column`, capacitance only).

The steps bench at tt shows the cost as a systematic offset between the two stacks. We compared
the stepped BL of column a with the stepped BLB of column b at the same code:

| Layout | BL - BLB after 4 pulses | after 8 | after 12 | after 16 |
|---|---|---|---|---|
| AABB rows | -0.7 mV | -1.4 mV | -1.8 mV | -1.6 mV |
| ABBA rows, RQ loop | -1.4 mV | -3.2 mV | -4.5 mV | -4.4 mV |
| ABBA, RWL to BLB set to RWL to BL | -1.1 mV | -2.6 mV | -3.8 mV | -4.0 mV |
| ABBA, RQ's wiring set to its AABB values | -0.9 mV | -1.8 mV | -2.5 mV | -2.2 mV |

The first two rows are `signoff sim signoff/fenmark.toml steps --corner tt` on each layout. The
last two are the same deck run again in ngspice with one or more capacitors of the extracted
netlist edited, so they only apportion the change. About 2 mV of the 2.7 mV comes from RQ's
loop. RWL couples 0.68 fF to BLB (0.59 fF before) and 0.33 fF to BL, and making the two equal
takes only 0.7 mV off.

Two other routes of RQ were extracted and were worse. A metal 1 run over the rows' right ends
with a metal 2 jumper over the BLB strap gave RQ 0.93 fF, and the same loop moved clear of the
VSS track (x 6.10) gave 0.62 fF, because most of the loop's capacitance is to the substrate and
grows with its length. We kept the loop under the VSS track. The offset is small beside the
screen's window margin (at least 71 mV at the code), and no gradient was simulated, so the
gain from the common centroid is not measured here.
