Fenmark macro: one WLPT screening pass at the code of the supply, with planted pull-up opens
.include spice/macro.spice
.include build/netlist/bitcell_open_q.spice
.include build/netlist/bitcell_open_qb.spice
.include build/netlist/macro_screen.spice
.include build/stim/screen.spice

.include benches/macro_fixture.spice

xdut CLK CE WE REF TM A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ vdd_array vdd_periph vdd_ctrl 0 macro_screen

* As in the macro and steps decks, the steps are sized by their error: at the default trtol the
* solver flipped a resolving sense latch and stepped over the pulse timer's replica flip. trtol
* is the steps deck's, since the pulses set the bitline level.
.options trtol=0.6

.control
save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xarr.bl2) v(xdut.xarr.blb9)
let tstop = stim_end
tran 50p $&tstop 0 2n

let points = length(time)
echo "time_points = $&points"

set wr_singlescale
set wr_vecnames
wrdata screen_dout.txt v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
.end
