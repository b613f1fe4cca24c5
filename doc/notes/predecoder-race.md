# Predecoder race wrote the previous word

With go_late only two buffers behind the cycle flop, the march on the whole macro read whole
words back inverted (336 wrong bits at tt, 64 at ss, 368 at sf; the screening pass flipped a
neighbour word). The address registers and the cycle flop switch on the same edge, and the
enable reached the predecoder before the new address had settled. For a moment the old row's
word line opened with the write driver on, and the previous word took the new data, which in
the march is its inverse.

go_late is again a full delay cell behind the cycle flop, so the predecoder inputs settle
before the enable arrives.

The address, REF and the operation decode are now latched while CLK is low and predecoded
before the edge, and the input latches stay closed while a cycle runs or a row is open. The
cycle flop then gates the row at once, with no delay cell in front of the word line.
