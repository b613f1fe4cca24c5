Fenmark first access after power-up, one column through the control and row decoder

.include benches/read_path_fixture.spice
.include build/stim/powerup.spice

* SUPPLY
* The supply ramps over 1 us with CLK and every input low. The first CLK edge comes 100 ns
* after the ramp, and the schedule (scripts/cycles.tcl, powerup) then gives the idle cycles that
* the datasheet asks for before the first access.
vsup vdd 0 pwl(0 0 1u {vdd})

.options trtol=1

.control
save v(clk) v(vdd) v(dout0) v(bl) v(blb) v(tload)
let tstop = stim_end + 2e-9
tran 100p $&tstop 0 2n
let points = length(time)
echo "time_points = $&points"

* STATE BEFORE THE FIRST EDGE
let tedge = 1.1u
meas tran bl_first find v(bl) at=$&tedge
meas tran blb_first find v(blb) at=$&tedge
meas tran tload_first find v(tload) at=$&tedge
meas tran dout_first find v(dout0) at=$&tedge
echo "at the first CLK edge: BL $&bl_first V, BLB $&blb_first V, TLOAD $&tload_first V, DOUT $&dout_first V"

set wr_singlescale
set wr_vecnames
wrdata powerup_dout.txt v(clk) v(vdd) v(dout0)
.endc
.end
