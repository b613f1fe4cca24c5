# Sense bench behind a changed self_timer

The sense bench places the control block's self_timer on its own, with its ports tied, rather
than the whole control block. When TEST_BUSY was added to self_timer for the precharge after
test cycles, the sense deck kept the old port list, and every one of its 40 runs at ss stopped
in ngspice with "Too few parameters for subcircuit type self_timer" in the clean-clone CI run on
commit 883e031. The sense bench had last been run on the tree before the port was added.

The deck now ties TEST_BUSY low beside TEST, which is how the control block drives it in a read.
With TEST low the new gates (the and2 into recover, the a2111o into PCH_B) reduce to the earlier
logic, so the read the bench times is unchanged. After any change to self_timer's ports the
sense bench must be run with the macro benches.
