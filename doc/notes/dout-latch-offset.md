# Output latch biased the sense amplifier

With no mismatch the sense amplifier showed a 28 mV offset that favoured the last value read.
The first output latch was a pair of NAND gates driven straight from SAT and SAC, so the
load on each sense node depended on the stored state.

The dout leaf now takes SAT and SAC through two identical inverters into a NOR latch. The
nominal offset is within 0.4 mV.
