# Word line a buffer after the cycle flop

At ss the read waited 0.83 ns in the delay cell between en and go_late, which kept the enable
behind the address registers (predecoder-race.md). We took the delay cell out of that path and
made the two things it covered fast enough on their own:

- Read and write are decoded from the pins (and3b, nor4b) and registered in their own flops, so
  rd_q and wr_q settle with the address, one flop after the edge, and not two gates after the
  mode registers.
- go_late follows en through a buf_2.
- PCH_B is driven by an a2111o_4 and a buf_16 in place of an a2111o_1 and a buf_8.
  PCH_B carries about 350 fF, and with the buf_8 it took 1.27 ns from the gate's output to 90 %
  of the supply at ss. The delay cell had been hiding that: the row opened as PCH_B reached
  90 %.

## Timing at ss

A scratch copy of the recover deck at ss (one extracted column behind the schematic control,
row decoder and replica column) was cut to the first five cycles and probed in the write of
word 5 after word 4 and the read of word 4 after it. Times are from the clock buffer's output
(ckc) crossing half supply.

| Node | Delay cell | Buffer |
|---|---|---|
| a0_q settled | 0.38 ns | 0.38 ns |
| wr_q, rd_q settled | 0.52, 0.68 ns | 0.32, 0.38 ns |
| en | 0.48 ns | 0.51 ns |
| go_late | 1.31 ns | 0.71 ns |
| wl_act | 1.51 ns | 0.87 ns |
| PCH_B at 90 % | 1.94 ns | 1.12 ns |
| word line at 0.3 V, at half supply | 1.96, 2.03 ns | 1.32, 1.39 ns |
| SAE | 2.31 ns | 1.68 ns |

The enable now reaches the predecoder 0.49 ns after the address has settled and go_late rises
0.33 ns after the operation has, and PCH_B is at 90 % 0.2 ns before the row starts to rise.
In those cycles no other row rose above 1 mV, and WEN and the sense enable stayed low in the
read and in the write respectively.

The word line also closes sooner, since the buffer sits in the loop from go_late through done
back to go: at ss it stays open 3.04 ns in place of 3.92 ns, and closes 2.75 ns after SAE in
place of 3.63 ns. A write still has 3 ns of word line at ss.

## Results

`signoff sim` of the recover bench (reads straight after pulse and stress cycles, and plain
reads after writes), old output latch. The ss figure before is from a `signoff sim` of the
recover bench on d0e7a11, the ff figure before from the CI run on 883e031, and sf and fs were
not run before the change:

| Corner | access_ns before | after | errors |
|---|---|---|---|
| ss | 3.21 | 2.56 | 0 |
| ff | 1.61 | 1.31 | 0 |
| sf | | 1.90 | 0 |
| fs | | 1.94 | 0 |

With the faster output latch as well (dout-fast.md) the recover bench gives 2.21 ns at ss and
1.17 ns at ff, with 0 errors. With the row closed at SAE as well (row-close-at-sae.md) and one
buf_16 on PCH_B, the whole macro with extracted columns gives 1.43 ns at tt, 2.29 ns at ss,
1.21 ns at ff, 1.73 ns at sf and 1.74 ns at fs, with 0 wrong bits (CI run on 45f7aef).

## The PCH_B driver and the supply current

The timing above was taken with two buf_16 in parallel on PCH_B. The macro bench at tt then
drew 191.0 uA, against 174.4 uA before (signoff sim of the macro bench at tt; control block
85.1 uA against 71.1 uA). A scratch deck of the control block alone at tt, with the input
timing bench's estimated loads, alternating writes and reads at 50 MHz, gave:

| PCH_B driver | Control current | PCH_B at 90 % against the row at 0.3 V, ss |
|---|---|---|
| a2111o_1, buf_8 (old control) | 86.3 uA | |
| a2111o_1, buf_8 | 88.0 uA | |
| a2111o_4, buf_8 | 89.6 uA | 0.56 ns after |
| a2111o_4, buf_16 | 92.8 uA | together (2.507 and 2.497 ns) |
| a2111o_4, two buf_16 | 98.8 uA | 0.23 ns before |

The last column is from a scratch copy of the sense deck at ss without mismatch, on the circuits
with the row closed at SAE (row-close-at-sae.md). The recover bench at ss gave 2.31 ns of access
and 0 wrong bits with each of the three a2111o_4 drivers. We kept one buf_16, so that precharge
is off as the row starts to rise, as the delay cell had ensured, and took 6 uA off the second
buffer. The access did not need the faster PCH_B, since the row opens from go_late and not from
PCH_B.
