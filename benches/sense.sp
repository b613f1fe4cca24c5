Fenmark read path of one column: bitline split at SAE, split at the sense nodes and read margin

.include spice/control.spice
.include spice/replica.spice

* PARAMETERS
* Row 0 holds 0 and is read in the first cycle, row 1 holds 1 and is read in the second. The
* margin search draws a bench current from the high-side bitline in each read window (from
* BLB in the first read, from BL in the second); the plain read has none.
.param tcycle = 10n
.param tclk = 1n
.param tedge = 0.1n
.param vs0 = {vdd}
.param vs1 = {vdd}
.csparam vsupply = {vdd}
.csparam tcheck0 = {tcycle + tclk - 0.2n}
.csparam tcheck1 = {2*tcycle + tclk - 0.2n}
.csparam tplain = {2*tcycle + tclk + 1n}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TIMING FRONT-END
* The read path of the control block, cut from it as instances of the same cells: the address
* latch and its hold gate, the predecoder of rows 0 and 1 and the self-timed cycle, with the
* operation decode held at a read (RD and GO_D high, WR, REFW, the test inputs and the stress
* enable low). The mode and data registers and the stress path do not act in a read; they are
* left out to keep the 40 samples short (about 700 transistors). Row 0 is read in the first
* cycle and row 1 in the second. Everything the column sees from control comes out of this
* block: the word lines, PCH_B, SAE, ISO_B, WEN and WEN_B.
vclk clk_src 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd} {tclk+tcycle/2} {vdd}
+ {tclk+tcycle/2+tedge} 0 {tclk+tcycle} 0 {tclk+tcycle+tedge} {vdd}
+ {tclk+1.5*tcycle} {vdd} {tclk+1.5*tcycle+tedge} 0)
rclk clk_src clk 50
va0 a0_src 0 pwl(0 0 {tclk+tcycle/2} 0 {tclk+tcycle/2+tedge} {vdd})
ra0 a0_src a0 50
vhigh high_src 0 {vdd}
rhigh high_src high 50
vlow low_src 0 0
rlow low_src low 50
xlhold clk go go_late row_en vss vss vdd vdd lat_n sky130_fd_sc_hd__or4_1
xla0 a0 lat_n vss vss vdd vdd a0_l a0_lb sky130_fd_sc_hd__dlxbn_1
xpa0 low a0_l low vss vss vdd vdd pa0 sky130_fd_sc_hd__nor3_2
xpa1 low a0_lb low vss vss vdd vdd pa1 sky130_fd_sc_hd__nor3_2
xtime clk high low low high low low sae low go go_late row_en rwwl_in
+ wen wen_b read_b pch_b vdd vss self_timer
xrep high row_en read_b pch_b sae iso_b vdd vdd vss replica_column
cw_row_en row_en 0 {cwire_row_en}
* WL(4j+i) from PA(i) and PB(j); only PB0 is high
xwl0 pa0 high row_en wl0 vdd vss wl_driver
xwl1 pa1 high row_en wl1 vdd vss wl_driver
xwl2 low high row_en wl2 vdd vss wl_driver
xwl3 low high row_en wl3 vdd vss wl_driver
xwl4 pa0 low row_en wl4 vdd vss wl_driver
xwl5 pa1 low row_en wl5 vdd vss wl_driver
xwl6 low low row_en wl6 vdd vss wl_driver
xwl7 low low row_en wl7 vdd vss wl_driver
xwl8 pa0 low row_en wl8 vdd vss wl_driver
xwl9 pa1 low row_en wl9 vdd vss wl_driver
xwl10 low low row_en wl10 vdd vss wl_driver
xwl11 low low row_en wl11 vdd vss wl_driver
xwl12 pa0 low row_en wl12 vdd vss wl_driver
xwl13 pa1 low row_en wl13 vdd vss wl_driver
xwl14 low low row_en wl14 vdd vss wl_driver
xwl15 low low row_en wl15 vdd vss wl_driver

* IDLE INPUTS
vd d_src 0 0
rd d_src d 50
vtload tload_src 0 0
rtload tload_src tload 50

* REFERENCE ROW
* Held low through the bench, as in a read; the pulse timer is not in this deck.
vrwl rwl_src 0 0
rrwl rwl_src rwl 50
vrwwl rwwl_src 0 0
rrwwl rwwl_src rwwl 50

* LOADS OF THE OTHER 15 COLUMNS
* Gate area of 15 more columns, the wiring of these lines in 15 more slices (from the slice's
* extraction: SAE 1.8, ISO_B 2.1, PCH_B 11.3, WEN 2.3, WEN_B 2.3 and a word line 2.4 fF), and
* 3 fF of row wire from the drivers to the first slice. ISO_B carries two isolation gates of
* W 2 um hvt a column, about 4 fF.
csae_l sae 0 87f
ciso_l iso_b 0 150f
cpch_l pch_b 0 307f
cwen_l wen 0 85f
cwenb_l wen_b 0 55f
cwl0_l wl0 0 63f
cwl1_l wl1 0 63f

* COLUMN AND OUTPUT
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rwwl pch_b tload wen wen_b d sae iso_b sat sac vdd vss column
xdout sat sac dout vdd vss dout
cdout dout 0 20f

* MARGIN LEAKS
* A bench copy of the cell's read path on the high-side bitline of each read: an access nfet
* gated by the word line being read (a 17th access gate on that row) over a pull-down nfet
* with its gate at VDD, both at the bitcell's sizes. The pull-down's source (vs0 in the read
* of 0, vs1 in the read of 1) sets the strength. At VDD (the plain read) nothing flows and the
* node between the two sits near VDD, so the opening word line shares no charge with the
* bitline; at 0 V it reads like a cell, and below 0 V it draws more.
xlka0 blb wl0 lk0 vss sky130_fd_pr__nfet_01v8 l=0.18 w=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xlkd0 lk0 vdd vs0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlka1 bl wl1 lk1 vss sky130_fd_pr__nfet_01v8 l=0.18 w=0.63 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xlkd1 lk1 vdd vs1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
vs0 vs0_src 0 {vs0}
rs0 vs0_src vs0 50
vs1 vs1_src 0 {vs1}
rs1 vs1_src vs1 50

* STORED DATA
* Rows alternate 0 and 1, so the unread rows leak onto both bitlines alike. DOUT starts at 1,
* so that both reads move it.
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
+ v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
+ v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
+ v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
+ v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
+ v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
+ v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
+ v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
+ v(xdout.q)={vdd} v(xdout.qb)=0

.control
save bl blb sat sac sae wl0 wl1 dout
setplot const
let half = vsupply/2
let read_ok = 0
let t_sae0 = 0
let t_sae1 = 0
let t_end0 = 0
let t_end1 = 0
let split0 = 0
let split1 = 0
let node_split0 = 0
let node_split1 = 0
let bl_low = 0
let sae_dout0 = 0
let sae_dout1 = 0
let delay_wl_sae = 0

* PLAIN READ
tran 10p $&tplain 0 50p
let np = length(time)
echo "sense read transient points $&np"
meas tran wl_rise0 when v(wl0)=$&half rise=1
meas tran wl_rise1 when v(wl1)=$&half rise=1
meas tran sae_rise0 when v(sae)=$&half rise=1
meas tran sae_rise1 when v(sae)=$&half rise=2
meas tran sae_fall0 when v(sae)=$&half fall=1
meas tran sae_fall1 when v(sae)=$&half fall=2
meas tran bl_at0 find v(bl) at=$&sae_rise0
meas tran blb_at0 find v(blb) at=$&sae_rise0
meas tran bl_at1 find v(bl) at=$&sae_rise1
meas tran blb_at1 find v(blb) at=$&sae_rise1
meas tran sat_at0 find v(sat) at=$&sae_rise0
meas tran sac_at0 find v(sac) at=$&sae_rise0
meas tran sat_at1 find v(sat) at=$&sae_rise1
meas tran sac_at1 find v(sac) at=$&sae_rise1
meas tran dout_fall when v(dout)=$&half fall=1 td=$&sae_rise0
meas tran dout_rise when v(dout)=$&half rise=1 td=$&sae_rise1
meas tran out0 find v(dout) at=$&tcheck0
meas tran out1 find v(dout) at=$&tcheck1
meas tran bl_floor min v(bl)
meas tran blb_floor min v(blb)
* Each line below fails, and leaves its figure at 0, if a measure above did not run.
let t_sae0 = sae_rise0
let t_sae1 = sae_rise1
let t_end0 = sae_fall0
let t_end1 = sae_fall1
let split0 = blb_at0 - bl_at0
let split1 = bl_at1 - blb_at1
let node_split0 = sac_at0 - sat_at0
let node_split1 = sat_at1 - sac_at1
let bl_low = min(bl_floor, blb_floor)
let sae_dout0 = dout_fall - sae_rise0
let sae_dout1 = dout_rise - sae_rise1
let delay_wl_sae = sae_rise0 - wl_rise0
let read_ok = out0 lt 0.1*vsupply and out1 gt 0.9*vsupply and sae_dout0 gt 0 and sae_dout1 gt 0
setplot const

* MARGIN SEARCH
.include benches/sense_search.inc

* FIGURES
* A figure is printed only if the plain read returned both data, every measure ran and the
* search found a failing read for both polarities.
if read_ok and split0 gt 0 and split1 gt 0 and found0 and found1
  let margin0 = 1000*(split0 - fail_split0)
  let margin1 = 1000*(split1 - fail_split1)
  let split0_mv = 1000*split0
  let split1_mv = 1000*split1
  let node_split0_mv = 1000*node_split0
  let node_split1_mv = 1000*node_split1
  let fail_split0_mv = 1000*fail_split0
  let fail_split1_mv = 1000*fail_split1
  let bl_min = 1000*bl_low
  let sae_dout0_ps = 1e12*sae_dout0
  let sae_dout1_ps = 1e12*sae_dout1
  let delay_ps = 1e12*delay_wl_sae
  echo "sense WL to SAE ps: $&delay_ps"
  echo "split_sae0_mv = $&split0_mv"
  echo "split_sae1_mv = $&split1_mv"
  echo "split_node0_mv = $&node_split0_mv"
  echo "split_node1_mv = $&node_split1_mv"
  echo "split_fail0_mv = $&fail_split0_mv"
  echo "split_fail1_mv = $&fail_split1_mv"
  echo "bl_min_mv = $&bl_min"
  echo "sae_dout0_ps = $&sae_dout0_ps"
  echo "sae_dout1_ps = $&sae_dout1_ps"
  echo "margin0_mv = $&margin0"
  echo "margin1_mv = $&margin1"
else
  echo "sense: read or search not complete (read $&read_ok, failing read found $&found0 $&found1), no figure"
end
.endc
.end
