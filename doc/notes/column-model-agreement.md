# Column model against the extracted column

The model bench compares the column model (rtl/column_model.sv) with the steps deck on the
extracted column, level by level after each code, on both reference polarities. Its parameters
come from block simulations at the same corner (benches/model/). The first cut missed at ff,
and two of its parameters were measured under the wrong condition.

## CBL at ff

The first cut took CBL and CT from one slow swing of BL (200 ns down, then held), as the
charge over the swing. At ff and 125 C it gave CBL 161 fF and CT 212 fF, against 30 fF and
385 fF at tt. The charge held the leakage of the open lvt switch, which flows into BL all
through the swing and which the measurement took for capacitance.

The swing now falls and rises, and both halves visit the same levels for the same time. The
leakage adds the same charge to both halves and drops out of their difference. CBL at ff is
then 28.7 fF and CT 342 fF.

## Floor at ff

With Iref taken as the DC current with RWL held high, the model's bitline fell to ground, while
the transistors' settled at 88 mV at ff and 23 mV at tt. bl_error_mv was 85 at ff (25 at tt,
13 at ss). Each pulse gives charge back to the bitline as RWL falls, from the long channels of
the read path. A read path with its drain held at ground takes -3.6 fC a pulse at tt and
-6.2 fC at ff, a fifth of a full step there. The DC current does not see it.

The Iref table is now each drain level's pulse charge over tpw, with the real pulse path on RWL
(benches/model/pulse_width.sp). tpw is still the pulse charge at VDD over the DC current at
VDD, so the table meets the DC current there. The levels lie closer together near ground, where
the pulse charge changes sign.

## What is left

- The first pulse starts about 13 mV (tt) to 17 mV (ff) above VDD, because PCH_B rising couples
  into the floating bitline and CT when precharge ends. The model starts from VDD. The offset
  stays in every later level until the floor.
- A held drain takes more charge back than the floating bitline does. The table crosses zero
  near 50 mV at tt, while the transistors' floor is 23 mV. A drain on the extracted column takes
  about 0.4 fC a pulse more back than the leaf reference cell, so the leaf is not the cause. We
  have not found why.
