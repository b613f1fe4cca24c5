Fenmark macro: checkerboard march at 50 MHz, then a stopped clock
.include spice/macro.spice
.include build/stim/march.spice

.include benches/macro_fixture.spice

xdut CLK CE WE REF TM A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ vdd_array vdd_periph vdd_ctrl 0 macro_split

* At the default trtol the solver crossed the sense latch's regeneration in 150 ps steps,
* which flipped the latch, and the delay cells' slow ramps in steps that moved the access
* time by 0.2 ns. trtol=1 sizes the steps by their error instead of a short maximum step.
.options trtol=1

.control
save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ i(vam_array) i(vam_periph) i(vam_ctrl)
let tstop = stim_end + 100e-9
tran 50p $&tstop 0 2n

* READ-WRITE PHASE
* Cycles 19 to 48 alternate reads of ascending words 1 to 15, each turning over all 16 outputs,
* with writes of the inverse that turn over all 16 cells of their word.
meas tran iarr_rw avg i(vam_array) from=390n to=990n
meas tran iper_rw avg i(vam_periph) from=390n to=990n
meas tran ictl_rw avg i(vam_ctrl) from=390n to=990n
let idd = 1e6 * (iarr_rw + iper_rw + ictl_rw)
echo "idd_ua = $&idd"

* STANDBY
let tsb = tstop - 50e-9
meas tran iarr_sb avg i(vam_array) from=$&tsb to=$&tstop
meas tran iper_sb avg i(vam_periph) from=$&tsb to=$&tstop
meas tran ictl_sb avg i(vam_ctrl) from=$&tsb to=$&tstop
let isb = 1e6 * (iarr_sb + iper_sb + ictl_sb)
let isb_array = 1e6 * iarr_sb
let isb_periph = 1e6 * iper_sb
let isb_ctrl = 1e6 * ictl_sb
echo "istandby_ua = $&isb"
echo "standby_array_ua = $&isb_array"
echo "standby_periph_ua = $&isb_periph"
echo "standby_control_ua = $&isb_ctrl"

let points = length(time)
echo "time_points = $&points"

set wr_singlescale
set wr_vecnames
wrdata march_dout.txt v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
