# Test-mode gating in kit gates

The plan had the test-mode gating of the control block as a custom leaf beside the self-timed
delay. In the first cut it needs no more than an `and3b` for the test-cycle decode, an `and2b`
for stress, an `or4` that holds precharge off, and a buffer for TLOAD. These are kit gates
(sky130_fd_sc_hd) and are used as such, so the only custom leaf of the control block is the
delay cell of the self-timed chain. The MIM hold devices, which the review asked for (M5), sit
in the precharge leaf, not in control.
