Fenmark read path: one column written and read at 50 MHz through the control and row decoder

.include benches/read_path_fixture.spice
.include build/stim/read_path.spice

* SUPPLY
vsup vdd 0 pwl(0 0 1n {vdd})

* As in the macro deck, the steps are sized by their error: at the default trtol the solver
* crossed the sense latch's regeneration in long steps.
.options trtol=1

* READS MEASURED
* The schedule of scripts/cycles.tcl (read_path): word 3 (bit 0 = 1) is read at the edge of
* cycle 8 and word 2 (bit 0 = 0) at that of cycle 10, each after a write of the other value.
* Cycles 6 to 13 alternate reads and writes, as the macro's march does from cycle 18.
.csparam tread1 = 170n
.csparam tread0 = 210n
.csparam trw_from = 130n
.csparam trw_to = 290n

.control
save v(clk) v(vdd) v(dout0) v(wl0) v(wl2) v(wl3) v(sae) v(row_en) v(pch_b) v(bl) v(blb) i(vsup)
+ i(vam_array) i(vam_periph) i(vam_ctrl)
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
let to1 = tread1 + 10n
let to0 = tread0 + 10n
meas tran t_clk1 when v(clk)=$&half rise=1 td=$&from1
meas tran t_wl1 when v(wl3)=$&half rise=1 td=$&from1
meas tran t_sae1 when v(sae)=$&half rise=1 td=$&from1
meas tran t_out1 when v(dout0)=$&high rise=1 td=$&from1
meas tran t_clk0 when v(clk)=$&half rise=1 td=$&from0
meas tran t_wl0 when v(wl2)=$&half rise=1 td=$&from0
meas tran t_sae0 when v(sae)=$&half rise=1 td=$&from0
meas tran t_out0 when v(dout0)=$&low fall=1 td=$&from0
meas tran t_wlclose1 when v(wl3)=$&half fall=1 td=$&from1
meas tran t_wlclose0 when v(wl2)=$&half fall=1 td=$&from0
meas tran blb_low1 min v(blb) from=$&tread1 to=$&to1
meas tran bl_low0 min v(bl) from=$&tread0 to=$&to0
let clk_wl1_ps = 1e12*(t_wl1 - t_clk1)
let wl_sae1_ps = 1e12*(t_sae1 - t_wl1)
let sae_dout1_ps = 1e12*(t_out1 - t_sae1)
let clk_wl0_ps = 1e12*(t_wl0 - t_clk0)
let wl_sae0_ps = 1e12*(t_sae0 - t_wl0)
let sae_dout0_ps = 1e12*(t_out0 - t_sae0)
let sae_close1_ps = 1e12*(t_wlclose1 - t_sae1)
let sae_close0_ps = 1e12*(t_wlclose0 - t_sae0)
print clk_wl1_ps wl_sae1_ps sae_dout1_ps clk_wl0_ps wl_sae0_ps sae_dout0_ps sae_close1_ps sae_close0_ps

* PRECHARGE AS THE ROW OPENS
* PCH_B as the word line passes half supply in the two reads and in the write of word 0
* (cycle 9). Precharge is fully off once PCH_B is near VDD.
let fromw = tread1 + 19n
meas tran pch_read1_v find v(pch_b) when v(wl3)=$&half rise=1 td=$&from1
meas tran pch_read0_v find v(pch_b) when v(wl2)=$&half rise=1 td=$&from0
meas tran pch_write_v find v(pch_b) when v(wl0)=$&half rise=1 td=$&fromw

* SUPPLY CURRENT BY BLOCK
* Average over the read/write cycles, and charge and time points per read and per write cycle.
* The other columns' reference cells are on vdd alone, so idd_ua is a little above the sum.
meas tran iarr_rw avg i(vam_array) from=$&trw_from to=$&trw_to
meas tran iper_rw avg i(vam_periph) from=$&trw_from to=$&trw_to
meas tran ictl_rw avg i(vam_ctrl) from=$&trw_from to=$&trw_to
meas tran isup_rw avg i(vsup) from=$&trw_from to=$&trw_to
let array_ua = 1e6*iarr_rw
let periph_ua = 1e6*iper_rw
let control_ua = 1e6*ictl_rw
let idd_ua = -1e6*isup_rw
print array_ua periph_ua control_ua idd_ua

let cycle = floor((time - 10n)/20n + 1e-6)
let in_rw = (cycle ge 6) * (cycle le 13)
let odd = cycle/2 - floor(cycle/2)
let in_write = in_rw * 2 * odd
let in_read = in_rw - in_write
let qa = integ(i(vam_array) * in_read)
let qp = integ(i(vam_periph) * in_read)
let qc = integ(i(vam_ctrl) * in_read)
let qwa = integ(i(vam_array) * in_write)
let qwp = integ(i(vam_periph) * in_write)
let qwc = integ(i(vam_ctrl) * in_write)
let read_array_fc = 1e15*qa[length(qa)-1]/4
let read_periph_fc = 1e15*qp[length(qp)-1]/4
let read_control_fc = 1e15*qc[length(qc)-1]/4
let write_array_fc = 1e15*qwa[length(qwa)-1]/4
let write_periph_fc = 1e15*qwp[length(qwp)-1]/4
let write_control_fc = 1e15*qwc[length(qwc)-1]/4
print read_array_fc read_periph_fc read_control_fc write_array_fc write_periph_fc write_control_fc
let steps_read = mean(in_read)*length(in_read)/4
let steps_write = mean(in_write)*length(in_write)/4
print steps_read steps_write

set wr_singlescale
set wr_vecnames
wrdata read_path_dout.txt v(clk) v(vdd) v(dout0)
.endc
.end
