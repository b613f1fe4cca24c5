# No-op decoded as a read

The logic bench decoded CE = 1, WE = 0, REF = 1, TM = 0 as a read, and the operation table did
not list it. In the control block that code starts the self-timed cycle but sets none of the
read, write and test decodes: the word lines are gated off by REF, the reference word lines
open only in a write, and READ_B stays high, so no SAE fires and DOUT holds. PCH_B stays high
through the window and falls when it ends.

The datasheet now lists the cycle as a no-op. The column model names it (DOUT held, the bitlines
precharged by the end of the cycle), and the bench's march runs a no-op before each read of its
last pass, with DIN the inverse of the addressed word, and checks that DOUT holds and that the
read after it returns the stored word.
