# First read returned the wrong value

The first read after power-up returned 1 in a column that holds 0. At the typical corner the
cell discharges its bitline to 0 V before SAE, and the isolation devices and the sense
amplifier's tail switched on the same edge. While the isolation PMOS still conducted, the
latch was fired with its low-side node tied to a full-swing bitline through a device that
only passes down to |Vtp|, and the kick on the far side won. Later reads happened to resolve
the right way.

Isolation now closes from `sense_a` through three gates, and SAE follows the same node through
six, so the latch always fires on isolated nodes.
