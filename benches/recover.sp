Fenmark reads straight after pulse and stress cycles, one column through the control and row decoder

.include benches/read_path_fixture.spice
.include build/stim/recover.spice

* SUPPLY
vsup vdd 0 pwl(0 0 1n {vdd})

* As in the macro deck, the steps are sized by their error: at the default trtol the solver
* crossed the sense latch's regeneration in long steps.
.options trtol=1

.control
save v(clk) v(vdd) v(dout0) v(bl) v(blb) v(wl4) v(wl5) v(pch_b)
let tstop = stim_end + 2e-9
tran 100p $&tstop 0 2n
let points = length(time)
echo "time_points = $&points"

* BITLINES AS THE ROW OPENS
* The reads straight after a test cycle are cycles 19 (after the pulses), 34 (after a stress,
* inputs at the recovery setup) and 37 (after a stress, inputs 0.5 ns before the edge) of the
* schedule in scripts/cycles.tcl (recover), whose first edge is at 10 ns.
let half = v(vdd)[length(time)-1]/2
let from1 = 10n + 19*20n
let from2 = 10n + 34*20n
let from3 = 10n + 37*20n
meas tran t_open1 when v(wl5)=$&half rise=1 td=$&from1
meas tran t_open2 when v(wl4)=$&half rise=1 td=$&from2
meas tran t_open3 when v(wl4)=$&half rise=1 td=$&from3
meas tran bl_open1 find v(bl) at=$&t_open1
meas tran blb_open1 find v(blb) at=$&t_open1
meas tran bl_open2 find v(bl) at=$&t_open2
meas tran blb_open2 find v(blb) at=$&t_open2
meas tran bl_open3 find v(bl) at=$&t_open3
meas tran blb_open3 find v(blb) at=$&t_open3
let wl_after_pulses_ns = 1e9*(t_open1 - from1)
let wl_after_stress_ns = 1e9*(t_open2 - from2)
let wl_short_setup_ns = 1e9*(t_open3 - from3)
echo "wl_after_pulses_ns = $&wl_after_pulses_ns"
echo "wl_after_stress_ns = $&wl_after_stress_ns"
echo "wl_short_setup_ns = $&wl_short_setup_ns"
echo "read after the pulses: BL $&bl_open1 V, BLB $&blb_open1 V as the word line opens"
echo "read after the stress: BL $&bl_open2 V, BLB $&blb_open2 V as the word line opens"
echo "read after the stress, 0.5 ns setup: BL $&bl_open3 V, BLB $&blb_open3 V as the word line opens"

set wr_singlescale
set wr_vecnames
wrdata recover_dout.txt v(clk) v(vdd) v(dout0)
.endc
.end
