Fenmark read path of one column: bitline split at SAE and the split at which the read fails

.include spice/control.spice
.include spice/replica.spice

* TIMING
* The read uses the control block's own self-timed cycle (self_timer), clocked through the
* clock buffer, with the address register and predecoder of rows 0 and 1 in front of the
* word-line drivers, and the replica column that times SAE and isolation. Row 0 holds 0 and
* is read in the first cycle, row 1 holds 1 and is read in the second.
.param tcycle = 10n
.param tclk = 1n
.param tedge = 0.1n
.csparam vsupply = {vdd}
.csparam tcheck0 = {tcycle + tclk - 0.2n}
.csparam tcheck1 = {2*tcycle + tclk - 0.2n}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND ADDRESS
vclk clk_src 0 pwl(0 0 {tclk} 0 {tclk+tedge} {vdd} {tclk+tcycle/2} {vdd}
+ {tclk+tcycle/2+tedge} 0 {tclk+tcycle} 0 {tclk+tcycle+tedge} {vdd}
+ {tclk+1.5*tcycle} {vdd} {tclk+1.5*tcycle+tedge} 0)
rclk clk_src clk 50
va0 a0_src 0 pwl(0 0 {tclk+tcycle/2} 0 {tclk+tcycle/2+tedge} {vdd})
ra0 a0_src a0 50
xck clk vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4
xra0 ck a0 vss vss vdd vdd a0_q sky130_fd_sc_hd__dfxtp_1
xtime ck vdd vdd vss vss vss vss go_late wl_act wen wen_b read_b pch_b sar_b vdd vss self_timer
xpa0 vss a0_q wl_act vdd vss vss vdd vdd pa0 sky130_fd_sc_hd__and4bb_1
xpa1 vss a0_q wl_act vdd vss vss vdd vdd pa1 sky130_fd_sc_hd__and4b_1
xpr vss vss wl_act vdd vss vss vdd vdd pr sky130_fd_sc_hd__and4bb_1
xrep pr read_b pch_b sae iso_b row_en vdd vdd vss replica_column

* CONTROL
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
* extraction: SAE 1.8, ISO_B 2.1, PCH_B 2.2, SAR_B 2.1, WEN 2.3, WEN_B 2.3 and a word line
* 2.4 fF), and 3 fF of row wire from the drivers to the first slice.
csae_l sae 0 87f
ciso_l iso_b 0 103f
cpch_l pch_b 0 135f
csar_l sar_b 0 70f
cwen_l wen 0 85f
cwenb_l wen_b 0 55f
cwl0_l wl0 0 63f
cwl1_l wl1 0 63f

* WORD LINES
* The row decoder as in the macro: WL(4j+i) from PA(i) and PB(j); only PB0 is high.
vpb pb_src 0 {vdd}
rpb pb_src pb0 50
vpoff pa_off 0 0
xwl0 pa0 pb0 row_en wl0 vdd vss wl_driver
xwl1 pa1 pb0 row_en wl1 vdd vss wl_driver
xwl2 pa_off pb0 row_en wl2 vdd vss wl_driver
xwl3 pa_off pb0 row_en wl3 vdd vss wl_driver
xwl4 pa0 pa_off row_en wl4 vdd vss wl_driver
xwl5 pa1 pa_off row_en wl5 vdd vss wl_driver
xwl6 pa_off pa_off row_en wl6 vdd vss wl_driver
xwl7 pa_off pa_off row_en wl7 vdd vss wl_driver
xwl8 pa0 pa_off row_en wl8 vdd vss wl_driver
xwl9 pa1 pa_off row_en wl9 vdd vss wl_driver
xwl10 pa_off pa_off row_en wl10 vdd vss wl_driver
xwl11 pa_off pa_off row_en wl11 vdd vss wl_driver
xwl12 pa0 pa_off row_en wl12 vdd vss wl_driver
xwl13 pa1 pa_off row_en wl13 vdd vss wl_driver
xwl14 pa_off pa_off row_en wl14 vdd vss wl_driver
xwl15 pa_off pa_off row_en wl15 vdd vss wl_driver

* COLUMN AND OUTPUT
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rwwl pch_b sar_b tload wen wen_b d sae iso_b sat sac vdd vss column
xdout sat sac dout vdd vss dout
cdout dout 0 20f

* READ PATH COPIES
* The access and pull-down NMOS of a bitcell, as in xschem/bitcell.sch, with the pull-down's gate
* on VDD as in a cell whose node on that side holds 0. They load the bitline that the read keeps
* high, on BLB under WL0 for the read of 0 and on BL under WL1 for the read of 1, and the search
* raises m until the read fails. The plain read runs them at m = 1e-6 because at m = 0 the
* operating point takes about 850 more iterations and the read five times as long.
.param mplain = 1e-6
.param m0 = {mplain}
.param m1 = {mplain}
.csparam mplain = {mplain}
xcopy0a blb wl0 copy0 vss sky130_fd_pr__nfet_01v8 L=0.18 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m={m0}
xcopy0n copy0 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m={m0}
xcopy1a bl wl1 copy1 vss sky130_fd_pr__nfet_01v8 L=0.18 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m={m1}
xcopy1n copy1 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m={m1}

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
* The output latch starts at 1, so that the read of 0 must drive DOUT low.
.ic v(xdout.dout_b)=0

.control
save bl blb sat sac sae wl0 wl1 dout
setplot const
let half = vsupply/2
let split0 = -9
let split1 = -9
let data0 = -9
let data1 = -9
let delay_wl_sae = -9
let tstop = vector(2)*0

* PLAIN READ
tran 10p 22n 0 50p
let np = length(time)
echo "sense read transient points $&np"
meas tran t_wl0 when v(wl0)=$&half rise=1
meas tran t_sae0 when v(sae)=$&half rise=1
meas tran t_sae1 when v(sae)=$&half rise=2
meas tran t_sae_end0 when v(sae)=$&half fall=1
meas tran t_sae_end1 when v(sae)=$&half fall=2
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
* Lowest bitline in the two reads, precharge's return included. The row closes at SAE, and a
* low bitline left near 0 V undershoots as the word line falls and again as precharge starts.
meas tran bl_low min v(bl) from=0 to=22n
meas tran blb_low min v(blb) from=0 to=22n
let bl_min_mv = 1000*min(bl_low, blb_low)
echo "bl_min_mv = $&bl_min_mv"

* FAILING SPLIT
* A search step stops 0.2 ns after SAE falls in its read, where the latch is judged.
let tstop[0] = t_sae_end0 + 0.2e-9
let tstop[1] = t_sae_end1 + 0.2e-9
.include benches/sense_margin.inc

* FIGURES
* A figure is printed only if both plain reads were measured and returned their data, the search
* passed at some step of each read, and every step was measured and its latches settled.
let valid = split0 gt -1 and split1 gt -1 and data0 gt -0.1 and data0 lt 0.1 and data1 gt 0.9 and searched and settled and complete
if valid
  let split0_mv = 1000*split0
  let split1_mv = 1000*split1
  let fail_split0_mv = 1000*edge_split[0]
  let fail_split1_mv = 1000*edge_split[1]
  let fail_node_split0_mv = 1000*edge_node[0]
  let fail_node_split1_mv = 1000*edge_node[1]
  let margin0 = split0_mv - fail_split0_mv
  let margin1 = split1_mv - fail_split1_mv
  let delay_ps = 1e12*delay_wl_sae
  let edge_m0 = edge_m[0]
  let edge_m1 = edge_m[1]
  let step0_mv = 1000*step_width[0]
  let step1_mv = 1000*step_width[1]
  echo "sense WL to SAE ps: $&delay_ps; read data $&data0 $&data1"
  echo "sense copies at the boundary: m $&edge_m0 reading 0, $&edge_m1 reading 1; last step mV $&step0_mv, $&step1_mv"
  echo "split0_mv = $&split0_mv"
  echo "split1_mv = $&split1_mv"
  echo "fail_split0_mv = $&fail_split0_mv"
  echo "fail_split1_mv = $&fail_split1_mv"
  echo "fail_node_split0_mv = $&fail_node_split0_mv"
  echo "fail_node_split1_mv = $&fail_node_split1_mv"
  echo "margin0_mv = $&margin0"
  echo "margin1_mv = $&margin1"
  if bounded[0]
    echo "sense: the read of 0 did not fail down to a split of $&fail_split0_mv mV, so margin0_mv is a lower bound"
  end
  if bounded[1]
    echo "sense: the read of 1 did not fail down to a split of $&fail_split1_mv mV, so margin1_mv is a lower bound"
  end
else
  echo "sense: split or failing split not measured (search saw both outcomes $&searched, settled $&settled, complete $&complete), no figure"
end
.endc
.end
