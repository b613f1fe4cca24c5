Fenmark read path of one column: bitline split at SAE and sense amplifier offset

.include spice/control.spice
.include spice/replica.spice

* TIMING
* The read uses the control block's own self-timed cycle (self_timer), clocked through the
* clock buffer, with the address register and predecoder of rows 0 and 1 in front of the
* word-line drivers, and the replica column that times SAE and isolation. Row 0 holds 0 and
* is read in the first cycle, row 1 holds 1 and is read in the second.
.param search = 0
.param diff = 0
.param tcycle = {10n - 4n*search}
.param tclk = 1n
.param tedge = 0.1n
.param tpre = 1n
.param tsae = 2n
.param tend = {3n + 2n*search}
.param tdecide = {tsae + 2.85n}
.csparam vsupply = {vdd}
.csparam tdecide = {tdecide}
.csparam tcheck0 = {tcycle + tclk - 0.2n}
.csparam tcheck1 = {2*tcycle + tclk - 0.2n}

* Offset search: the clock stays low, so no word line opens, and bench sources drive
* PCH_B, ISO_B and SAE in place of the timer, and the bitlines through 50 ohm with
* diff = v(BLB) - v(BL). In the read those sources hang on 1 Tohm, so they load nothing.
* SAE is held 2 ns longer in the search because a step that lands within a millivolt of the
* trip point resolves slowly at ss, and an unresolved latch voids the run.
.param rbench = {50 + (1 - search)*1e12}
.param rtimer = {1 + search*1e12}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND ADDRESS
vclk clk_src 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd*(1-search)} {tclk+tcycle/2} {vdd*(1-search)}
+ {tclk+tcycle/2+tedge} 0 {tclk+tcycle} 0 {tclk+tcycle+tedge} {vdd*(1-search)}
+ {tclk+1.5*tcycle} {vdd*(1-search)} {tclk+1.5*tcycle+tedge} 0)
rclk clk_src clk 50
va0 a0_src 0 pwl(0 0 {tclk+tcycle/2} 0 {tclk+tcycle/2+tedge} {vdd})
ra0 a0_src a0 50
xck clk vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4
xra0 ck a0 vss vss vdd vdd a0_q sky130_fd_sc_hd__dfxtp_1
xtime ck vdd vdd vss vss vss vss go_late wl_act wen wen_b read_b pch_t vdd vss self_timer
xpa0 vss a0_q wl_act vdd vss vss vdd vdd pa0 sky130_fd_sc_hd__and4bb_1
xpa1 vss a0_q wl_act vdd vss vss vdd vdd pa1 sky130_fd_sc_hd__and4b_1
xpr vss vss wl_act vdd vss vss vdd vdd pr sky130_fd_sc_hd__and4bb_1
xrep pr read_b pch_b sae_t iso_t vdd vdd vss replica_column
rpch_t pch_t pch_b {rtimer}
riso_t iso_t iso_b {rtimer}
rsae_t sae_t sae {rtimer}

* CONTROL
vpch pch_src 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {tend} {vdd} {tend+tedge} 0)
rpch pch_src pch_b {rbench}
viso iso_src 0 pwl(0 {vdd} {tpre} {vdd} {tpre+tedge} 0 {tsae} 0 {tsae+tedge} {vdd})
riso iso_src iso_b {rbench}
vsae sae_src 0 pwl(0 0 {tsae} 0 {tsae+tedge} {vdd} {tend} {vdd} {tend+tedge} 0)
rsae sae_src sae {rbench}
vd d_src 0 0
rd d_src d 50
vtload tload_src 0 0
rtload tload_src tload 50
vrwl rwl_src 0 0
rrwl rwl_src rwl 50
vrwwl rwwl_src 0 0
rrwwl rwwl_src rwwl 50

* LOADS OF THE OTHER 15 COLUMNS
* Gate area of 15 more columns, the wiring of these lines in 15 more slices (from the slice's
* extraction: SAE 1.8, ISO_B 2.1, PCH_B 11.3, WEN 2.3, WEN_B 2.3 and a word line 2.4 fF), and
* 3 fF of row wire from the drivers to the first slice.
csae_l sae 0 87f
ciso_l iso_b 0 103f
cpch_l pch_b 0 307f
cwen_l wen 0 85f
cwenb_l wen_b 0 55f
cwl0_l wl0 0 63f
cwl1_l wl1 0 63f

* WORD LINES
* The row decoder as in the macro: WL(4j+i) from PA(i) and PB(j); only PB0 is high.
vpb pb_src 0 {vdd}
rpb pb_src pb0 50
vpoff pa_off 0 0
xwl0 pa0 pb0 wl0 vdd vss wl_driver
xwl1 pa1 pb0 wl1 vdd vss wl_driver
xwl2 pa_off pb0 wl2 vdd vss wl_driver
xwl3 pa_off pb0 wl3 vdd vss wl_driver
xwl4 pa0 pa_off wl4 vdd vss wl_driver
xwl5 pa1 pa_off wl5 vdd vss wl_driver
xwl6 pa_off pa_off wl6 vdd vss wl_driver
xwl7 pa_off pa_off wl7 vdd vss wl_driver
xwl8 pa0 pa_off wl8 vdd vss wl_driver
xwl9 pa1 pa_off wl9 vdd vss wl_driver
xwl10 pa_off pa_off wl10 vdd vss wl_driver
xwl11 pa_off pa_off wl11 vdd vss wl_driver
xwl12 pa0 pa_off wl12 vdd vss wl_driver
xwl13 pa1 pa_off wl13 vdd vss wl_driver
xwl14 pa_off pa_off wl14 vdd vss wl_driver
xwl15 pa_off pa_off wl15 vdd vss wl_driver

* COLUMN AND OUTPUT
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rwwl pch_b tload wen wen_b d sae iso_b sat sac vdd vss column
xdout sat sac dout vdd vss dout
cdout dout 0 20f

* BITLINE SOURCES
vbls bl_src 0 pwl(0 {vdd} {tpre} {vdd} {tpre+tedge} {vdd - max(diff, 0)})
rbls bl_src bl {rbench}
vblbs blb_src 0 pwl(0 {vdd} {tpre} {vdd} {tpre+tedge} {vdd - max(-diff, 0)})
rblbs blb_src blb {rbench}

* STORED DATA
* Rows alternate 0 and 1, so the unread rows leak onto both bitlines alike.
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
+ v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
+ v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
+ v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
+ v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
+ v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
+ v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
+ v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
save bl blb sat sac sae wl0 wl1 dout
setplot const
let half = vsupply/2
let split0 = -9
let split1 = -9
let data0 = -9
let data1 = -9
let delay_wl_sae = -9

* READ
tran 10p 22n 0 50p
let np = length(time)
echo "sense read transient points $&np"
meas tran t_wl0 when v(wl0)=$&half rise=1
meas tran t_sae0 when v(sae)=$&half rise=1
meas tran t_sae1 when v(sae)=$&half rise=2
meas tran bl0 find v(bl) at=$&t_sae0
meas tran blb0 find v(blb) at=$&t_sae0
meas tran bl1 find v(bl) at=$&t_sae1
meas tran blb1 find v(blb) at=$&t_sae1
meas tran out0 find v(dout) at=$&tcheck0
meas tran out1 find v(dout) at=$&tcheck1
* The split that the isolation devices have passed to the sense nodes as SAE fires.
meas tran sat0 find v(sat) at=$&t_sae0
meas tran sac0 find v(sac) at=$&t_sae0
meas tran sat1 find v(sat) at=$&t_sae1
meas tran sac1 find v(sac) at=$&t_sae1
let split0 = blb0 - bl0
let split1 = bl1 - blb1
let node_split0_mv = 1000*(sac0 - sat0)
let node_split1_mv = 1000*(sat1 - sac1)
echo "node_split0_mv = $&node_split0_mv"
echo "node_split1_mv = $&node_split1_mv"
let data0 = out0/vsupply
let data1 = out1/vsupply
let delay_wl_sae = t_sae0 - t_wl0
* Lowest bitline in the two reads, precharge's return included: the word line stays open past
* SAE, so the low-side bitline runs on toward 0 V and undershoots as precharge starts.
meas tran bl_low min v(bl) from=0 to=22n
meas tran blb_low min v(blb) from=0 to=22n
let bl_min_mv = 1000*min(bl_low, blb_low)
echo "bl_min_mv = $&bl_min_mv"

* OFFSET
.include benches/sense_search.inc

* FIGURES
* A figure is printed only if both reads were measured and returned their data, the search
* saw both outcomes and every latch decision settled.
let valid = split0 gt -1 and split1 gt -1 and data0 gt -0.1 and data0 lt 0.1 and data1 gt 0.9 and seen0 and seen1 and settled
if valid
  let margin0 = 1000*(split0 - offset)
  let margin1 = 1000*(split1 + offset)
  let split0_mv = 1000*split0
  let split1_mv = 1000*split1
  let offset_mv = 1000*offset
  let delay_ps = 1e12*delay_wl_sae
  echo "sense split at SAE mV: read 0 $&split0_mv, read 1 $&split1_mv; offset mV $&offset_mv"
  echo "sense WL to SAE ps: $&delay_ps; read data $&data0 $&data1"
  echo "margin0_mv = $&margin0"
  echo "margin1_mv = $&margin1"
else
  echo "sense: split or offset not measured (search converged $&seen0 $&seen1, settled $&settled), no figure"
end
.endc
.end
