# Sense latch jumped state in one solver step at fs

At fs (-40 C, 1.62 V) the march on the macro did not finish within 30 minutes, and a
two-column copy of it showed a read whose output changed and then changed back: the sense
latch, resolved and held by SAE, landed in its other state across a single 0.28 ns time step
as the word line fell. Nothing in the circuit drives the latch then, and the same deck with a
0.2 ns maximum step, or with Gear integration, keeps the resolved state (both checked on the
two-column copy, schematic). We take the jump for a solver artifact of the 2 ns maximum
step; no circuit cause was found.

The macro and wlpt decks were given a 0.2 ns maximum step, which cost about a quarter more
time points (3,135 against 2,495 for 24 cycles of the two-column copy). That did not hold: at
ss the march on the macro then read one word inverted, with steps of 150 to 200 ps across the
latch (see the note on the first read at ss). A shorter step only makes such a jump less
likely. With a step much longer than the latch's time constant the trapezoidal rule does not
damp the latch's fast mode: it flips the sign of a split that is regenerating, and leaves a
kick on a held latch ringing from step to step. At the default trtol the error control
allows such steps. The macro deck now uses trtol=1 with a 2 ns maximum step.
