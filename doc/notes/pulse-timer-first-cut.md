# First timer gave 7 % steps

The first cut of the pulse timer gave 3.8 ns pulses and steps of about 7 % of VDD at tt. Its
inverter tripped at 0.78 V, RWL coupling lifted CR to about 2.0 V before the discharge
started, and the trip and the loop added 0.8 ns.

The timer was resized: CR 2.3 x 2.3 um of MIM, precharge PMOS W 0.42, a wider hvt pull-up in
the trip inverter (trip near 0.84 V) and a stronger second inverter. tpw is now 2.08 ns and
the steps are 3.8 to 4.1 % of VDD at tt. CR is now smaller than the planned 29 fF, so the
parasitic share of CR is larger than the architecture assumed.
