# Stress width followed the solver

The stress word line is timed by the stress path (spice/stress.spice): a flop set by the CLK
edge and cleared by the stress timer, whose long-channel device discharges a MIM capacitor
into an inverter. In the screen deck, with the trapezoidal rule, trtol=2 and a 2 ns maximum
step, the stress lasted 7.2 ns at tt; with a 0.2 ns step it lasted 8.6 ns. The waveforms showed
the solver taking one 2 ns step from just before the trip to a state with the flop already
cleared and DONE_B back high, with CS still 0.3 V above the level where the finer run trips.
The whole reset loop (trip, DONE_B, reset, CS recharge) resolves in under a nanosecond, and
at that step Newton settled on the loop's cleared state early.

We added a snap device to the timer (MNF with MNG, so that CS falls sharply once TRIP starts to
rise and the snap path opens when GO falls). The screen and defect decks now run at the steps
deck's trtol=0.6, which the replica cell of the pulse timer needs anyway, with the 2 ns maximum
step. At tt the stress width is then 8.92 ns, against 8.90 ns at a 0.5 ns maximum step, and the
bitline after 15 pulses 0.4664 V against 0.4665 V (0.4663 V at trtol=0.3), screen bench,
schematic. At trtol=2 the same bitline read 0.521 V. Gear integration at trtol=2 kept the
stress width but left the bitline 4 mV off, at about the same cost, so it was not kept.
