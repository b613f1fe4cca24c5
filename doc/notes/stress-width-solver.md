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
rise and the snap path opens when GO falls), and the screen and defect decks now use a 0.5 ns
maximum step. At tt the stress width is 8.91 ns at 0.5 ns and 8.92 ns at 0.25 ns, and the
bitline at stress 0.750 and 0.745 V (screen bench, schematic). Gear integration at 2 ns was
tried as well: it kept the width with trtol=2 but not at the default trtol, and it moved the
bitline level at stress by 50 mV, so it was not kept.
