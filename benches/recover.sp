Fenmark reads straight after pulse and stress cycles, one column through the control and row decoder

.include benches/read_path_fixture.spice
.include build/stim/recover.spice

* SUPPLY
vsup vdd 0 pwl(0 0 1n {vdd})

.options trtol=1

.control
save v(clk) v(vdd) v(dout0) v(bl) v(blb) v(wl4)
let tstop = stim_end + 2e-9
tran 50p $&tstop 0 2n
let points = length(time)
echo "time_points = $&points"

* BITLINES AS THE ROW OPENS
* The reads of word 4 after the pulses and after the stress are cycles 18 and 33 of the
* schedule in scripts/cycles.tcl (recover).
let half = v(vdd)[length(time)-1]/2
let from1 = 10n + 18*20n
let from2 = 10n + 33*20n
meas tran t_open1 when v(wl4)=$&half rise=1 td=$&from1
meas tran t_open2 when v(wl4)=$&half rise=1 td=$&from2
meas tran bl_open1 find v(bl) at=$&t_open1
meas tran blb_open1 find v(blb) at=$&t_open1
meas tran bl_open2 find v(bl) at=$&t_open2
meas tran blb_open2 find v(blb) at=$&t_open2
let delay1 = 1e12*(t_open1 - from1)
let delay2 = 1e12*(t_open2 - from2)
echo "read after the pulses: word line $&delay1 ps after the edge, BL $&bl_open1 V, BLB $&blb_open1 V"
echo "read after the stress: word line $&delay2 ps after the edge, BL $&bl_open2 V, BLB $&blb_open2 V"

set wr_singlescale
set wr_vecnames
wrdata recover_dout.txt v(clk) v(vdd) v(dout0)
.endc
.end
