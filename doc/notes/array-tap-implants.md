# Bitcell taps across the cell boundary

The first bitcell put its substrate and well taps in the supply row, between its own source
diffusion and the mirrored neighbour's, butted to both. Magic's DRC passed the cell and the
16-word column, but the kit's KLayout deck reported nsdm_psdm_overlap at every shared supply
row of the column. Magic generates the select implants cell by cell, so the p+ implant drawn
around one cell's tap grew into the neighbour's n+ source on the far side of the cell boundary.

Drawing a strip of the neighbour's source inside each cell cured the overlap, but a butted tap
must stay 0.30 um from the gates and a tap between two source rows must be 0.40 um tall, which
set the pitch at 1.42 um.

The taps now touch no other diffusion. The p+ taps sit on the bitline row beside the access
devices and the n+ tap in the middle of the supply row between the pull-ups, and the pitch is
1.06 um. A cell whose diffusion or implant meets a neighbour's across the cell boundary needs
the KLayout deck as well as Magic.
