# Sequencer ran on after a reset

The reset test only looked for x and z on the sequencer's outputs. With the phase register left
out of the reset, it passed: in Icarus the phase starts at x, the next-state logic falls to its
default and the phase reaches IDLE on the first edge, so nothing was unknown. A reset in the
middle of a screen, however, cleared the word and pulse counters and busy while the phase ran
on, and the sequencer kept issuing write, pulse and stress cycles with busy low. The code was
also read from the pins in every pulse cycle, so a change of the pins during a screen changed the
pulse count of the passes still to run.

The test now resets the sequencer in a pulse cycle, in the stress cycle and in a read, and after
each release checks for 80 cycles that every output is at its idle value (all 0). It runs on the
RTL (logic bench) and on the flow's final netlist with the kit's cell models (flow bench). The
code is taken into its own register on the edge that accepts start, and every state register,
that one included, is cleared by rst_n. The logic bench moves the code pins on every edge of a
screen, so a sequencer that does not hold the code gives wrong pulse counts there.

On a copy with the phase left out of the reset (tests/faults/phase_not_reset.patch), the RTL
test gives 22 output bits away from idle and no unknown output.
