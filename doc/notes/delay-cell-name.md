# Delay leaf netlisted as a transmission line

The first macro run stopped with "too few nodes" on every instance of the self-timed delay.
The leaf was called `delay_line`, and xschem's own device library has a symbol of that name
for a lossless line. xschem netlisted our schematic under that symbol's pin list
(`nap nam nbp nbm z0 td`), so the subcircuit had six ports where the control block gave four.

We renamed the leaf `delay_cell`. The other leaf names were checked against the symbols in
xschem's `devices` folder and the kit's xschem library; none clashes.
