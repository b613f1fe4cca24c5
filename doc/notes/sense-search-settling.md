# Offset search left latches unresolved at ss

At ss and -40 C a sense amplifier driven within about 1 mV of its trip point needs about
0.9 ns to resolve (time constant about 130 ps). With the decision taken 0.85 ns after SAE,
20 of 40 samples were voided as unsettled.

In the search steps SAE is held 2 ns longer and the decision is taken 2.85 ns after SAE rises.
All 40 samples now settle. The read itself keeps the real timing.
