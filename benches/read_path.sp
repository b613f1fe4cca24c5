Fenmark read path: one column written and read at 50 MHz through the control and row decoder

.include benches/read_path_fixture.spice
.include build/stim/read_path.spice

* SUPPLY
vsup vdd 0 pwl(0 0 1n {vdd})

* As in the macro deck, the steps are sized by their error: at the default trtol the solver
* crossed the sense latch's regeneration in long steps.
.options trtol=1

* READS MEASURED
* The schedule of scripts/cycles.tcl (read_path): word 1 (bit 0 = 1) is read at the edge of
* cycle 5 and word 0 (bit 0 = 0) at that of cycle 6, each after a read of the other.
.csparam tread1 = 110n
.csparam tread0 = 130n

.control
save v(clk) v(vdd) v(dout0) v(wl0) v(wl1) v(sae) v(row_en) v(bl) v(blb) i(vsup)
let tstop = stim_end + 2e-9
tran 50p $&tstop 0 2n
let points = length(time)
echo "time_points = $&points"

* PARTS OF THE ACCESS
* CLK to the word line, the word line to SAE and SAE to DOUT, at half supply (DOUT at 90 %
* or 10 %), for the read of 1 and the read of 0.
let half = v(vdd)[length(time)-1]/2
let high = 0.9*2*half
let low = 0.1*2*half
let from1 = tread1 - 1n
let from0 = tread0 - 1n
meas tran t_clk1 when v(clk)=$&half rise=1 td=$&from1
meas tran t_wl1 when v(wl1)=$&half rise=1 td=$&from1
meas tran t_sae1 when v(sae)=$&half rise=1 td=$&from1
meas tran t_out1 when v(dout0)=$&high rise=1 td=$&from1
meas tran t_clk0 when v(clk)=$&half rise=1 td=$&from0
meas tran t_wl0 when v(wl0)=$&half rise=1 td=$&from0
meas tran t_sae0 when v(sae)=$&half rise=1 td=$&from0
meas tran t_out0 when v(dout0)=$&low fall=1 td=$&from0
meas tran t_wlclose1 when v(wl1)=$&half fall=1 td=$&from1
meas tran blb_low1 min v(blb) from=$&tread1 to=$&tread0
let p1 = 1e12*(t_wl1 - t_clk1)
let p2 = 1e12*(t_sae1 - t_wl1)
let p3 = 1e12*(t_out1 - t_sae1)
let q1 = 1e12*(t_wl0 - t_clk0)
let q2 = 1e12*(t_sae0 - t_wl0)
let q3 = 1e12*(t_out0 - t_sae0)
let close1 = 1e12*(t_wlclose1 - t_sae1)
echo "read of 1, ps: CLK to WL $&p1, WL to SAE $&p2, SAE to DOUT $&p3"
echo "read of 0, ps: CLK to WL $&q1, WL to SAE $&q2, SAE to DOUT $&q3"
echo "read of 1: word line falls $&close1 ps after SAE, lowest BLB $&blb_low1 V"
meas tran iavg avg i(vsup) from=50n to=$&tstop
let iavg_ua = -1e6*iavg
echo "average supply current from 50 ns, uA: $&iavg_ua"

set wr_singlescale
set wr_vecnames
wrdata read_path_dout.txt v(clk) v(vdd) v(dout0)
.endc
.end
