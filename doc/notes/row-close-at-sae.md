# Word line closed late after SAE

The first row enable took SAE through a nor2 with the recovery flop's output, then an a21oi
and an inv_8 onto ROW_EN. At ss the a21oi's two stacked hvt pull-ups took 0.35 ns to lift the
inv_8's input, and the row driver's EN pull-up (W 0.84 um, hvt) another 0.2 ns to lift WLB, so
the word line fell 0.96 ns after SAE and the low bitline still reached 0 V (read_path bench, ss,
schematic control with the extracted column).

SAE now enters a nand3 with GO and the inverted recovery flop, and a nand2_8 drives ROW_EN
from it and the inverted stress enable, so each edge passes gates that switch the fast way. The
row driver's EN pull-up is W 1.5 um at standard Vt, since it conducts in standby and is off only
while a row is open. The word line now falls 0.52 ns after SAE at ss. A nor2_8 onto ROW_EN with
SAE at its last input closed the row 0.31 ns after SAE but delayed the opening by 0.35 ns,
so it was not kept.

Closing at SAE does not keep the bitline swing small here: the cell pulls a bitline about
4 V/ns, so the low bitline is already near 0.4 V when SAE reaches half supply at ss and falls
to about 0 V before the row has closed.
