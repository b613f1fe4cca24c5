.include spice/control.spice
.include spice/stress.spice

* TIMING
* Every input is low at the first CLK edge, which clears the capture flops. Pins that a case
* holds high rise 1.5 ns later, and the searched pin moves around the second edge. The data
* registers are clocked in writes only, so the data case raises CE and WE before the first edge
* (tearly).
.param tedge = 0.1n
.param tfirst = 0.5n
.param tsecond = 5n
.param tstatic = {tfirst + 1.5n}
.param tearly = 0.1n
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
.csparam tearlyval = {tearly}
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

* CONTROL
xctl clk ce we ref tm a0 vss vss vss
+ din0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 pr rwl_in rwwl_in done_b
+ pch_b sar_b tload wen wen_b read_b
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss control

* LOADS
* The macro's loads, estimated: 16 slices of precharge, write driver and sense gates with the
* extracted wiring of the sense bench, word-line driver inputs, and the data lines.
cpch pch_b 0 160f
csar sar_b 0 75f
ctload tload 0 100f
cwen wen 0 120f
cwenb wen_b 0 90f
cread read_b 0 20f
cpa0 pa0 0 20f
cpa1 pa1 0 20f
cpa2 pa2 0 20f
cpa3 pa3 0 20f
cpb0 pb0 0 20f
cpb1 pb1 0 20f
cpb2 pb2 0 20f
cpb3 pb3 0 20f
cpr pr 0 20f
crwl rwl_in 0 20f
crwwl rwwl_in 0 20f
cd0 d0 0 10f

