# Delay cell leaked at the slow pfet and 125 C

At the crossing ss_hot (ss, 1.62 V, 125 C) the macro drew 2.65 uA with the clock stopped, of
which 2.60 uA in the control, against 0.08 uA at ff at the same supply and temperature. With
the control alone and an ammeter in the supply of each instance, each of the four delay cells
drew 0.65 uA, all of it through its off pfet_01v8_hvt of W 0.42 um, L 0.5 um.

Operating points of single devices, gate at VDD, at ss, 1.62 V and 125 C (the kit's models as
signoff includes them): W 0.42 um draws 0.66 uA at L 0.5 um and 5.7 uA at L 0.45 um, but 2.7 pA
at L 0.35 um, 1.8 pA at L 0.55 um and 1.9 pA at W 0.45 um, L 0.5 um. At tt and ff the same
W 0.42 um, L 0.5 um device draws 10 pA. This is a fault of the ss model in that corner of width
and length, not of the circuit, but the simulated standby would carry it.

The delay cell's three long-channel pfets are now W 0.45 um. No other leaf uses pfet_01v8_hvt
at W 0.42 um with L between 0.4 and 0.5 um.

In a deck of the control alone at ss, 1.62 V and 125 C, with its inputs low after one clock
edge, the standby current fell from 2.59 uA to 0.004 uA.

The same bin also made the delay cells fast at ss and -40 C. In the CI run after the change the
access time at ss rose from 2.89 to 3.64 ns (macro bench, schematic), still within 4.0 ns; the
other corners moved by under 15 ps, and the control's standby current at ss and -40 C fell from
0.075 to 0.003 uA.
