# Sense latch jumped state in one solver step at fs

At fs (-40 C, 1.62 V) the march on the macro did not finish within 30 minutes, and a
two-column copy of it showed a read whose output changed and then changed back: the sense
latch, resolved and held by SAE, landed in its other state across a single 0.28 ns time step
as the word line fell. Nothing in the circuit drives the latch then, and the same deck with a
0.2 ns maximum step, or with Gear integration, keeps the resolved state (both checked on the
two-column copy, schematic). We take the jump for a solver artifact of the 2 ns maximum
step; no circuit cause was found.

The macro and wlpt decks use a 0.2 ns maximum step. It costs about a quarter more time points
(3,135 against 2,495 for 24 cycles of the two-column copy), so the macro runs get a 75-minute
limit.
