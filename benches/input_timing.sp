Fenmark input setup and hold at the control block's input latches and capture flops

.include spice/control.spice
.include spice/stress.spice

* TIMING
* Every input is low at the first CLK edge, which clears the capture flops. Pins that a case
* holds high rise 1.5 ns later, and the searched pin moves around the second edge.
.param tedge = 0.1n
.param tfirst = 0.5n
.param tsecond = 5n
.param tstatic = {tfirst + 1.5n}
.param never = 1
.param rise_ce = never fall_ce = {2*never}
.param rise_we = never fall_we = {2*never}
.param rise_ref = never fall_ref = {2*never}
.param rise_tm = never fall_tm = {2*never}
.param rise_a0 = never fall_a0 = {2*never}
.param rise_din0 = never fall_din0 = {2*never}
.csparam vsupply = {vdd}
.csparam tsecondval = {tsecond}
.csparam tstaticval = {tstatic}
.csparam neverval = {never}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
vclk clk_src 0 pwl(0 0 {tfirst} 0 {tfirst+tedge} {vdd} {tfirst+2n} {vdd} {tfirst+2n+tedge} 0
+ {tsecond} 0 {tsecond+tedge} {vdd})
rclk clk_src clk 50

* INPUTS
.subckt input_pin PIN VSS vhigh=1.8 rise=1 fall=2 tedge=0.1n
vpin src VSS pwl(0 0 {rise} 0 {rise+tedge} {vhigh} {fall} {vhigh} {fall+tedge} 0)
rpin src PIN 50
.ends
xce ce vss input_pin vhigh={vdd} rise={rise_ce} fall={fall_ce} tedge={tedge}
xwe we vss input_pin vhigh={vdd} rise={rise_we} fall={fall_we} tedge={tedge}
xref ref vss input_pin vhigh={vdd} rise={rise_ref} fall={fall_ref} tedge={tedge}
xtm tm vss input_pin vhigh={vdd} rise={rise_tm} fall={fall_tm} tedge={tedge}
xa0 a0 vss input_pin vhigh={vdd} rise={rise_a0} fall={fall_a0} tedge={tedge}
xdin0 din0 vss input_pin vhigh={vdd} rise={rise_din0} fall={fall_din0} tedge={tedge}
rdone vdd done_b 50
rsae vss sae 50

* CONTROL
xctl clk ce we ref tm a0 vss vss vss
+ din0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 row_en sae rwl_in rwwl_in done_b
+ pch_b tload wen wen_b read_b rd_sel
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss control

* LOADS
* The macro's loads, estimated: 16 slices of precharge, write driver and sense gates with the
* extracted wiring of the sense bench, row driver inputs (four on each predecoded line, 20 on
* ROW_EN with its wire, one on RD_SEL), and the data lines.
cpch pch_b 0 400f
ctload tload 0 100f
cwen wen 0 120f
cwenb wen_b 0 90f
cread read_b 0 20f
crdsel rd_sel 0 8f
cpa0 pa0 0 20f
cpa1 pa1 0 20f
cpa2 pa2 0 20f
cpa3 pa3 0 20f
cpb0 pb0 0 20f
cpb1 pb1 0 20f
cpb2 pb2 0 20f
cpb3 pb3 0 20f
crow_en row_en 0 90f
crwl rwl_in 0 20f
crwwl rwwl_in 0 20f
cd0 d0 0 10f

.control
save clk pa0 pa1 row_en xctl.wr_l xctl.rd_l d0 xctl.go rwl_in xctl.xstress.go
setplot const
let half = vsupply/2
let tclk = tsecondval
let tcheck = 1.5n
let span = 1.5n
let tstop = tsecondval + 1.5n
let never2 = 2*neverval
let worst_setup = -1e9
let worst_hold = -1e9
let complete = 1

* Each case holds some pins high and searches one pin's edge twice: for setup it moves the
* edge that brings the enabling level, for hold the edge that takes it away. A pin whose
* enabling level is low (WE, REF into the stress and pulse decode) starts high and falls.

* ROW ENABLE
* A read with A0 early: the time from CLK to ROW_EN, by which the predecoded lines must settle.
alterparam rise_ce = $&tstaticval
alterparam rise_a0 = $&tstaticval
reset
tran 10p $&tstop 0 20p
let from = tclk - 0.1n
meas tran t_row_en when v(row_en)=$&half rise=1 td=$&from
set row_en_value = "$&t_row_en"
setplot const
let row_en_at = $row_en_value - tclk
let row_en_ps = 1e12*row_en_at
echo "CLK to ROW_EN ps: $&row_en_ps"
alterparam rise_a0 = $&neverval

* CASE A0
* The address latch closes on CLK, and the predecoded line must reach half supply before
* ROW_EN does (setup); after the edge, a change of A0 must not reach PA0 (hold). CE is high,
* so the cycle runs and holds the latch as in a read.
let tcheck = row_en_at
set probe = pa1
set edge_param = rise_a0
.include benches/input_case.inc
let a0_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "a0_setup_ps = $&a0_setup_ps"
alterparam rise_a0 = $&tstaticval
let tcheck = 1.5n
set probe = pa0
set edge_param = fall_a0
.include benches/input_case.inc
let a0_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "a0_hold_ps = $&a0_hold_ps"
alterparam rise_a0 = $&neverval
alterparam fall_a0 = $&never2

* CASE WE INTO THE WRITE DECODE
* The latched write decode must be high before ROW_EN rises, since WEN follows the cycle flop
* (setup); after the edge, WE falling must not turn the cycle into a read (hold).
let tcheck = row_en_at
set probe = xctl.wr_l
set edge_param = rise_we
.include benches/input_case.inc
let we_write_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "we_write_setup_ps = $&we_write_setup_ps"
alterparam rise_we = $&tstaticval
let tcheck = 1.5n
set probe = xctl.rd_l
set edge_param = fall_we
.include benches/input_case.inc
let we_write_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "we_write_hold_ps = $&we_write_hold_ps"
alterparam rise_we = $&neverval
alterparam fall_we = $&never2
alterparam rise_ce = $&neverval
alterparam fall_ce = $&never2

* CASE DIN0
set probe = d0
set edge_param = rise_din0
.include benches/input_case.inc
let din0_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "din0_setup_ps = $&din0_setup_ps"
alterparam rise_din0 = $&tstaticval
set edge_param = fall_din0
.include benches/input_case.inc
let din0_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "din0_hold_ps = $&din0_hold_ps"
alterparam rise_din0 = $&neverval
alterparam fall_din0 = $&never2

* CASE CE INTO CYCLE
set probe = xctl.go
set edge_param = rise_ce
.include benches/input_case.inc
let ce_cycle_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "ce_cycle_setup_ps = $&ce_cycle_setup_ps"
alterparam rise_ce = $&tstaticval
set edge_param = fall_ce
.include benches/input_case.inc
let ce_cycle_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "ce_cycle_hold_ps = $&ce_cycle_hold_ps"
alterparam rise_ce = $&neverval
alterparam fall_ce = $&never2

* CASE TM INTO PULSE
alterparam rise_ce = $&tstaticval
alterparam rise_ref = $&tstaticval
set probe = rwl_in
set edge_param = rise_tm
.include benches/input_case.inc
let tm_pulse_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "tm_pulse_setup_ps = $&tm_pulse_setup_ps"
alterparam rise_tm = $&tstaticval
set edge_param = fall_tm
.include benches/input_case.inc
let tm_pulse_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "tm_pulse_hold_ps = $&tm_pulse_hold_ps"
alterparam rise_ce = $&neverval
alterparam fall_ce = $&never2
alterparam rise_ref = $&neverval
alterparam fall_ref = $&never2
alterparam rise_tm = $&neverval
alterparam fall_tm = $&never2

* CASE WE INTO PULSE
alterparam rise_ce = $&tstaticval
alterparam rise_ref = $&tstaticval
alterparam rise_tm = $&tstaticval
set probe = rwl_in
alterparam rise_we = $&tstaticval
set edge_param = fall_we
.include benches/input_case.inc
let we_pulse_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "we_pulse_setup_ps = $&we_pulse_setup_ps"
alterparam rise_we = $&neverval
alterparam fall_we = $&never2
set edge_param = rise_we
.include benches/input_case.inc
let we_pulse_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "we_pulse_hold_ps = $&we_pulse_hold_ps"
alterparam rise_ce = $&neverval
alterparam fall_ce = $&never2
alterparam rise_ref = $&neverval
alterparam fall_ref = $&never2
alterparam rise_tm = $&neverval
alterparam fall_tm = $&never2
alterparam rise_we = $&neverval
alterparam fall_we = $&never2

* CASE TM INTO STRESS
alterparam rise_ce = $&tstaticval
set probe = xctl.xstress.go
set edge_param = rise_tm
.include benches/input_case.inc
let tm_stress_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "tm_stress_setup_ps = $&tm_stress_setup_ps"
alterparam rise_tm = $&tstaticval
set edge_param = fall_tm
.include benches/input_case.inc
let tm_stress_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "tm_stress_hold_ps = $&tm_stress_hold_ps"
alterparam rise_ce = $&neverval
alterparam fall_ce = $&never2
alterparam rise_tm = $&neverval
alterparam fall_tm = $&never2

* CASE REF INTO STRESS
alterparam rise_ce = $&tstaticval
alterparam rise_tm = $&tstaticval
set probe = xctl.xstress.go
alterparam rise_ref = $&tstaticval
set edge_param = fall_ref
.include benches/input_case.inc
let ref_stress_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "ref_stress_setup_ps = $&ref_stress_setup_ps"
alterparam rise_ref = $&neverval
alterparam fall_ref = $&never2
set edge_param = rise_ref
.include benches/input_case.inc
let ref_stress_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "ref_stress_hold_ps = $&ref_stress_hold_ps"
alterparam rise_ce = $&neverval
alterparam fall_ce = $&never2
alterparam rise_tm = $&neverval
alterparam fall_tm = $&never2
alterparam rise_ref = $&neverval
alterparam fall_ref = $&never2

* FIGURES
* The worst case of every pin, printed only when every search found its edge.
if complete
  let setup_ns = 1e9*worst_setup
  let hold_ns = 1e9*worst_hold
  echo "setup_ns = $&setup_ns"
  echo "hold_ns = $&hold_ns"
else
  echo "error: a search saw one outcome only"
end
.endc
.end
