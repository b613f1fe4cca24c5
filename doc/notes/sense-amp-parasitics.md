# Sense amplifier layout parasitics

Two faults in the first cut of the sense amplifier layout showed up in Magic's extraction
with coupling capacitance.

The data line D runs up through the sense amplifier to the write driver. Drawn beside the BLB
track it coupled 0.75 fF to BLB. The data registers load on every clock edge, about when
precharge ends, so a toggling D could step a floating BLB by up to 50 mV against a split of
about 120 mV. D now runs next to a VSS track behind a VSS strip, and the coupling is 0.05 fF.
BL has the same strip, so both bitlines keep the same load.

The latch's cross-coupling wires were first placed apart, SAT's below the nfets next to the
tail and SAE, SAC's above the pfets next to PCH_B. A bisection of the trip point in ngspice
(extracted netlist with coupling capacitance, tt, 27 C, 1.8 V) gave a systematic offset of
-2.1 mV against 0.0 mV for the schematic. Both wires now sit in the gap between the nfet and
pfet rows, and the offset is below 0.25 mV at tt, ss, ff, sf and fs (same run).
