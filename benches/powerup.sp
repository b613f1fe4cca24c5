Fenmark first access after power-up, one column through the control and row decoder

.include benches/read_path_fixture.spice
.include build/stim/powerup.spice

* SUPPLY
* The supply ramps over 1 us with CLK and every input low. The first CLK edge comes 100 ns
* after the ramp, and the schedule (scripts/cycles.tcl, powerup) then gives the idle cycles that
* the datasheet asks for before the first access.
vsup vdd 0 pwl(0 0 1u {vdd})

* As in the macro deck, the steps are sized by their error: at the default trtol the solver
* crossed the sense latch's regeneration in long steps.
.options trtol=1

.control
save v(clk) v(vdd) v(dout0) v(bl) v(blb) v(tload) v(pch_b)
let tstop = stim_end + 2e-9
tran 100p $&tstop 0 2n
let points = length(time)
echo "time_points = $&points"

* STATE BEFORE THE FIRST EDGE AND AFTER THE IDLE CYCLES
* The first edge is at 1.1 us; the write comes two idle cycles later, at 1.14 us.
let tedge = 1.1u - 0.2n
let twrite = 1.14u - 0.2n
meas tran bl_first find v(bl) at=$&tedge
meas tran blb_first find v(blb) at=$&tedge
meas tran tload_first find v(tload) at=$&tedge
meas tran dout_first find v(dout0) at=$&tedge
meas tran bl_write find v(bl) at=$&twrite
meas tran blb_write find v(blb) at=$&twrite
meas tran tload_write find v(tload) at=$&twrite
echo "at the first CLK edge: BL $&bl_first V, BLB $&blb_first V, TLOAD $&tload_first V, DOUT $&dout_first V"
echo "at the first write's edge: BL $&bl_write V, BLB $&blb_write V, TLOAD $&tload_write V"

set wr_singlescale
set wr_vecnames
wrdata powerup_dout.txt v(clk) v(vdd) v(dout0)
.endc
.end
