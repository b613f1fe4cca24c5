# Cycle flop never set

In the first macro run no word line opened. The decode of the cycle flop's D input is an
`and2b_1`, whose inverted input comes first (`A_N B`), and it was wired as `CE TM`. It
computed TM and not CE, which is never true in a normal cycle.

The instance now reads `TM CE`. Every kit cell in the control block was checked against its
port order in the kit's SPICE at the same time; no other was wrong.
