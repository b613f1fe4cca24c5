Fenmark column slice: each value written and read back beside neighbours of the opposite value

* TIMING
* Cycle c starts at tc(c). The offsets stand in for the control: precharge off, word line,
* WEN and isolation on, SAE on, word line and WEN off, precharge on again.
.param period=20n tramp=1n tedge=100p
.param tfirst=3n
.param tpoff=0.1n ton=0.6n tsae=1.2n toff=4.6n tpon=5n
.func tc(c) {tfirst + c*period}
.param tend={tc(8)}

* SCHEDULE
* Word 8 is under test, words 7 and 9 are its neighbours.
*   cycle 0, 1: words 7 and 9 take 0    cycle 2: word 8 takes 1    cycle 3: read word 8
*   cycle 4, 5: words 7 and 9 take 1    cycle 6: word 8 takes 0    cycle 7: read word 8
.csparam vddval = {vdd}
.csparam tendval = {tend}
.csparam sae1 = {tc(3)+tsae}
.csparam sae0 = {tc(7)+tsae}
.csparam read1 = {tc(4)-0.5n}
.csparam read0 = {tc(8)-0.5n}

* SUPPLY
vvdd VDD 0 pwl(0 0 {tramp} {vdd})

* COLUMN
xcol BL BLB 0 0 0 0 0 0 0 WL7 WL8 WL9 0 0 0 0 0 0 RWL RWWL PCH_B PCH_B TLOAD WEN WEN_B D SAE ISO_B SAT SAC VDD 0
+ column

.include build/netlist/dout.spice
.include build/netlist/wl_driver.spice

* OUTPUT
xdout SAT SAC DOUT VDD 0 dout
cdout DOUT 0 20f

* WORD LINES
* Each word line comes from its own driver; the predecoded inputs come from the bench.
vpb pb_src 0 pwl(0 0 {tramp} {vdd})
rpb pb_src PB 50
vpa7 pa7_src 0 pwl(0 0
+ {tc(0)+ton} 0 {tc(0)+ton+tedge} {vdd} {tc(0)+toff} {vdd} {tc(0)+toff+tedge} 0
+ {tc(4)+ton} 0 {tc(4)+ton+tedge} {vdd} {tc(4)+toff} {vdd} {tc(4)+toff+tedge} 0)
rpa7 pa7_src PA7 50
vpa9 pa9_src 0 pwl(0 0
+ {tc(1)+ton} 0 {tc(1)+ton+tedge} {vdd} {tc(1)+toff} {vdd} {tc(1)+toff+tedge} 0
+ {tc(5)+ton} 0 {tc(5)+ton+tedge} {vdd} {tc(5)+toff} {vdd} {tc(5)+toff+tedge} 0)
rpa9 pa9_src PA9 50
vpa8 pa8_src 0 pwl(0 0
+ {tc(2)+ton} 0 {tc(2)+ton+tedge} {vdd} {tc(2)+toff} {vdd} {tc(2)+toff+tedge} 0
+ {tc(3)+ton} 0 {tc(3)+ton+tedge} {vdd} {tc(3)+toff} {vdd} {tc(3)+toff+tedge} 0
+ {tc(6)+ton} 0 {tc(6)+ton+tedge} {vdd} {tc(6)+toff} {vdd} {tc(6)+toff+tedge} 0
+ {tc(7)+ton} 0 {tc(7)+ton+tedge} {vdd} {tc(7)+toff} {vdd} {tc(7)+toff+tedge} 0)
rpa8 pa8_src PA8 50
xrow7 PA7 PB VDD WL7 VDD 0 wl_driver
xrow8 PA8 PB VDD WL8 VDD 0 wl_driver
xrow9 PA9 PB VDD WL9 VDD 0 wl_driver

* PRECHARGE
* Off in every cycle from tpoff to tpon.
vpchb pchb_src 0 pwl(0 0
+ {tc(0)+tpoff} 0 {tc(0)+tpoff+tedge} {vdd} {tc(0)+tpon} {vdd} {tc(0)+tpon+tedge} 0
+ {tc(1)+tpoff} 0 {tc(1)+tpoff+tedge} {vdd} {tc(1)+tpon} {vdd} {tc(1)+tpon+tedge} 0
+ {tc(2)+tpoff} 0 {tc(2)+tpoff+tedge} {vdd} {tc(2)+tpon} {vdd} {tc(2)+tpon+tedge} 0
+ {tc(3)+tpoff} 0 {tc(3)+tpoff+tedge} {vdd} {tc(3)+tpon} {vdd} {tc(3)+tpon+tedge} 0
+ {tc(4)+tpoff} 0 {tc(4)+tpoff+tedge} {vdd} {tc(4)+tpon} {vdd} {tc(4)+tpon+tedge} 0
+ {tc(5)+tpoff} 0 {tc(5)+tpoff+tedge} {vdd} {tc(5)+tpon} {vdd} {tc(5)+tpon+tedge} 0
+ {tc(6)+tpoff} 0 {tc(6)+tpoff+tedge} {vdd} {tc(6)+tpon} {vdd} {tc(6)+tpon+tedge} 0
+ {tc(7)+tpoff} 0 {tc(7)+tpoff+tedge} {vdd} {tc(7)+tpon} {vdd} {tc(7)+tpon+tedge} 0)
rpchb pchb_src PCH_B 50

* WRITE
vwen wen_src 0 pwl(0 0
+ {tc(0)+ton} 0 {tc(0)+ton+tedge} {vdd} {tc(0)+toff} {vdd} {tc(0)+toff+tedge} 0
+ {tc(1)+ton} 0 {tc(1)+ton+tedge} {vdd} {tc(1)+toff} {vdd} {tc(1)+toff+tedge} 0
+ {tc(2)+ton} 0 {tc(2)+ton+tedge} {vdd} {tc(2)+toff} {vdd} {tc(2)+toff+tedge} 0
+ {tc(4)+ton} 0 {tc(4)+ton+tedge} {vdd} {tc(4)+toff} {vdd} {tc(4)+toff+tedge} 0
+ {tc(5)+ton} 0 {tc(5)+ton+tedge} {vdd} {tc(5)+toff} {vdd} {tc(5)+toff+tedge} 0
+ {tc(6)+ton} 0 {tc(6)+ton+tedge} {vdd} {tc(6)+toff} {vdd} {tc(6)+toff+tedge} 0)
rwen wen_src WEN 50
vwenb wenb_src 0 pwl(0 0 {tramp} {vdd}
+ {tc(0)+ton} {vdd} {tc(0)+ton+tedge} 0 {tc(0)+toff} 0 {tc(0)+toff+tedge} {vdd}
+ {tc(1)+ton} {vdd} {tc(1)+ton+tedge} 0 {tc(1)+toff} 0 {tc(1)+toff+tedge} {vdd}
+ {tc(2)+ton} {vdd} {tc(2)+ton+tedge} 0 {tc(2)+toff} 0 {tc(2)+toff+tedge} {vdd}
+ {tc(4)+ton} {vdd} {tc(4)+ton+tedge} 0 {tc(4)+toff} 0 {tc(4)+toff+tedge} {vdd}
+ {tc(5)+ton} {vdd} {tc(5)+ton+tedge} 0 {tc(5)+toff} 0 {tc(5)+toff+tedge} {vdd}
+ {tc(6)+ton} {vdd} {tc(6)+ton+tedge} 0 {tc(6)+toff} 0 {tc(6)+toff+tedge} {vdd})
rwenb wenb_src WEN_B 50
vd d_src 0 pwl(0 0 {tc(2)-1n} 0 {tc(2)-1n+tedge} {vdd} {tc(6)-1n} {vdd} {tc(6)-1n+tedge} 0)
rd d_src D 50

* SENSE
* Isolation conducts from the word line to SAE in the reads; SAE holds until the word line falls.
visob isob_src 0 pwl(0 0 {tramp} {vdd}
+ {tc(3)+ton} {vdd} {tc(3)+ton+tedge} 0 {tc(3)+tsae} 0 {tc(3)+tsae+tedge} {vdd}
+ {tc(7)+ton} {vdd} {tc(7)+ton+tedge} 0 {tc(7)+tsae} 0 {tc(7)+tsae+tedge} {vdd})
risob isob_src ISO_B 50
vsae sae_src 0 pwl(0 0
+ {tc(3)+tsae} 0 {tc(3)+tsae+tedge} {vdd} {tc(3)+toff} {vdd} {tc(3)+toff+tedge} 0
+ {tc(7)+tsae} 0 {tc(7)+tsae+tedge} {vdd} {tc(7)+toff} {vdd} {tc(7)+toff+tedge} 0)
rsae sae_src SAE 50

* IDLE TEST PATH
* Test load off, reference row closed.
vtload tload_src 0 0
rtload tload_src TLOAD 50
vrwl rwl_src 0 0
rrwl rwl_src RWL 50
vrwwl rwwl_src 0 0
rrwwl rwwl_src RWWL 50

.control
save BL BLB DOUT SAE
tran 20p $&tendval 0 0.5n
let points = length(time)
echo time_points = $&points

let read_void = 0
let read_vdd = vddval
let read_dout = v(dout)
let read_split = v(bl) - v(blb)
let read_data = 1
let read_sae_at = sae1
let read_at = read1
.include benches/column_read.sp
let errors1 = read_error
let split1 = read_split_mv
let read_dout = v(dout)
let read_split = v(bl) - v(blb)
let read_data = 0
let read_sae_at = sae0
let read_at = read0
.include benches/column_read.sp
let errors0 = read_error
let split0 = read_split_mv

if read_void eq 0
  let errors = errors1 + errors0
  let split = min(split1, split0)
  echo errors = $&errors
  echo split1_mv = $&split1
  echo split0_mv = $&split0
  echo split_mv = $&split
else
  echo error: the reads could not be judged
end
.endc
.end
