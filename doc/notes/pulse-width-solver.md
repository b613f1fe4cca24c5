# Pulse width followed the solver

At tt the reference pulse width moved from 2.4 to 3.8 ns with the maximum time step. The pulse
ends where the slow CR ramp crosses the timer inverter's trip, and at the default trtol the
solver stepped across that crossing.

The steps deck sets `trtol=1` and the screen and defect decks `trtol=2`, with a 2 ns maximum
step. Repeated runs now agree within 0.1 % of VDD.

The timer now ends each pulse at the flip of a replica cell, and the steps deck runs at
`trtol=0.6` for the same kind of fault (see the pulse timer note). The screen, defect and wlpt
decks now run at `trtol=0.6` too: at `trtol=2` the screen deck's bitline after 15 pulses read
0.521 V at tt, against 0.466 V at 0.6 and 0.3 (doc/notes/stress-width-solver.md).
