# Pulse timer with a replica cell

The pulse now ends where CR reaches the flip level of a replica cell. The cell is made of the
bitcell's own devices (four parallel copies of each, Q and QB joined), with CR as one bitline,
VDD as the other, both access devices on RWL_FAR and the Q-side pull-up left out. MRSQ holds Q at
VDD while RWL is low. When QB rises, a skewed inverter pulls DONE_B low, which clears the pulse
latch and drives a W 24 um NMOS on the far end of RWL through one more inverter.

The reference cell's read device is now two W 0.42 L 4 units in series, which halves Iref to
about 7 uA at tt. The step is Iref x tpw / (CBL + CT), so at 350 fF of CT a single L 4 device
would need a step of about 8 % of VDD for a 4 ns pulse. The timer's read path is six copies of
the reference cell's read path in parallel (IR = 6 Iref at equal bias), and CR is 148 fF of
MIM (cap_mim_m3_1, 8.45 x 8.45 um).

## Transit time

We take the channel transit time of one W 0.42 L 4 unit as Cgg (VDD - Vth) / Id, with gate
and drain at VDD (operating points of the kit's models at the steps corners):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| transit time (ns) | 0.91 | 0.88 | 1.08 | 1.41 | 0.80 |
| four transit times (ns) | 3.6 | 3.5 | 4.3 | 5.6 | 3.2 |

In the series pair each unit carries about half of its own current, so its own transit time
is about twice these figures. By that reading no pulse width meets four transit times within
the step limits.

## Failures met

- **The reset could not flip the replica back at ff.** With a W 0.84 um clearing NMOS on QB,
  the four pull-ups held QB at 0.94 V after the first pulse at ff, DONE_B stayed low and the
  pulse latch never set again. A PMOS on Q alone cannot do it either, since it would have to
  beat the W 1.26 um pull-downs (in an operating point at sf and 125 C, a W 1 um PMOS
  against one pull-down left Q at 0.61 V with RWL low). MRSQB is now W 4 um and
  is driven from RWL_FAR through three long-channel inverters, so the cell stays flipped until
  the latch has cleared and the driver is off.
- **The charge on Q made CR stall.** Q of the four cells is about 20 fF. It stays at VDD (0.13 V
  above it after RWL rises) until CR falls below VDD minus the access threshold, and then
  empties into CR. With CR at 22 fF, CR stood still near 0.95 V for about 2.5 ns, and tpw moved
  between 7.0 and 7.6 ns from pulse to pulse. CR was made about seven times Q, with the read
  paths scaled to match.
- **The middle node of the series read pair floats.** At tt it is pushed to -0.75 V as RWL falls
  and to +2.9 V as it rises. After the pulse the upper unit conducts with about 0.6 V on its
  gate, so the bitline keeps falling by about 3 mV in each cycle. This is the same in every cycle
  and is not fixed.
- **The trip is soft at the cold corners.** Q follows CR only through the access device, whose
  threshold rises with CR as its source. QB then takes 0.6 ns to go from 30 to 50 % of VDD at ss,
  against 0.2 ns at tt, and the time from the flip to the end of the pulse is 6 % of the pulse at
  ss against 3 % or less at tt. Doubling the RWL driver's pull-down (W 28 um, for its own edge
  budget) took it to 5.4 % at ss. A wider DONE_B pull-down later brought it under the 5 % aim
  at every corner (doc/notes/pulse-timer-loop.md); it is still not equal across corners.
- **The released channel charge looks like charge after the flip.** Below about 0.5 VDD the read
  units are in their linear region, and as RWL falls their channel charge returns to the
  bitline. That charge was drawn at turn-on, so it does not add to the step, but it shows as up
  to 20 % of a step between the flip and the end of the pulse. The steps deck therefore prints
  the time share (loop_pct) beside the bitline share (after_flip_pct).

- **The solver stepped over the start of the flip.** Before the flip Q and QB drift slowly and
  evenly. At trtol=1 the solver took single steps of about 0.6 ns across the start of the
  regeneration in some pulses (11 to 20 at tt), which ended them 0.2 ns early, and the share
  after the flip moved from 18 to 12 % between a 2 ns and a 1 ns maximum step. At trtol=0.6
  every pulse after the first agrees within 10 ps at tt and the figures match a run at 0.3
  within 0.1 % of VDD. The deck now takes about 12,300 time points at tt, against 7,646 before.

## Measured

Figures from the steps bench in the CI run recorded in the README, each corner at its own
supply and temperature, schematic, with the final bitcell (pull-ups W 1.26 um) and the RWL
driver's doubled pull-down. Iref and IR are operating points of the read paths with the
bitline and CR at VDD (plain ngspice with the kit's models), not figures of the bench; the
pull-ups are not in those paths.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Iref, reference read pair (uA) | 6.97 | 5.61 | 7.41 | 4.34 | 6.05 |
| IR, six read paths (uA) | 41.8 | 33.6 | 44.4 | 26.1 | 36.3 |
| tpw_ns, shortest pulse | 5.66 | 8.00 | 5.02 | 7.70 | 6.73 |
| first_step_pct | 5.11 | 6.11 | 4.43 | 4.55 | 6.15 |
| max_step_pct | 5.33 | 6.24 | 4.73 | 4.76 | 6.35 |
| min_step_pct | 4.06 | 5.11 | 3.00 | 3.34 | 5.18 |
| start_pct | 100.00 | 99.86 | 100.00 | 99.97 | 100.00 |
| end_pct | 0.87 | -0.58 | 3.64 | 2.86 | -0.70 |
| code_to_30pct | 14 | 12 | 17 | 16 | 12 |
| loop_pct | 2.60 | 5.40 | 2.03 | 2.27 | 4.04 |
| after_flip_pct | 15.3 | 14.2 | 25.3 | 22.9 | 13.4 |
| cr_at_flip_v | 0.794 | 0.573 | 0.974 | 0.767 | 0.575 |
| cr_at_fall_v | 0.543 | 0.336 | 0.704 | 0.544 | 0.323 |
| vflip_v | 1.019 | 0.783 | 1.119 | 0.967 | 0.751 |

The shortest pulse is at least four transit times at every corner (ff has the least margin,
5.02 against 4.3 ns). CR at the flip sits 0.15 to 0.23 V below the replica's quasi-static flip
level, which is the lag of Q behind CR. It follows vflip_v over the corners, but not exactly.
Once flipped, the replica pulls CR down through its access devices, so CR is lower again when
RWL_FAR starts to fall (cr_at_fall_v). At ff the far end of RWL starts to fall before QB
reaches VDD/2.

With RWL low the timer draws 2.7 nA before any pulse and 3.4 nA after one, at ff, 1.98 V and
125 C (transient to 1 us, average over the last 100 ns), which is leakage only.
