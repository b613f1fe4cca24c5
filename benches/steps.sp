Fenmark WLPT bitline steps, both reference polarities

.include build/netlist/refcell_row_load.spice
.include benches/wlpt_common.sp

.param npulse=63
.param tslow={tc(npulse+2)}
.param tend={tslow + 100n}
.param tflipon=10n

* SUPPLY
vvdd VDD 0 pwl(0 0 {tramp} {vdd})

* CLOCK
* 65 cycles at 50 MHz, then one 10 MHz cycle with CLK high for 50 ns.
vclk clk_fast 0 pulse(0 {vdd} {tc(0)} {tedge} {tedge} {period/2-tedge} {period} {npulse+2})
vclkslow clk_src clk_fast pwl(0 0 {tslow} 0 {tslow+tedge} {vdd} {tslow+50n} {vdd} {tslow+50n+tedge} 0)
rclk clk_src CLK 50

* CONTROL
* Cycle 0 writes the reference row, cycle 1 is idle with TM = 1, cycles 2 to npulse+1 pulse.
vpchb pchb_src 0 pwl(0 0 {tc(0)+tpoff} 0 {tc(0)+tpoff+tedge} {vdd} {tc(0)+tpon} {vdd} {tc(0)+tpon+tedge} 0
+ {tc(2)+tpoff} 0 {tc(2)+tpoff+tedge} {vdd})
rpchb pchb_src PCH_B 50
vtload tload_src 0 pwl(0 0 {tc(1)+tpoff} 0 {tc(1)+tpoff+tedge} {vdd})
rtload tload_src TLOAD 50
vwen wen_src 0 pwl(0 0 {tc(0)+ton} 0 {tc(0)+ton+tedge} {vdd} {tc(0)+toff} {vdd} {tc(0)+toff+tedge} 0)
rwen wen_src WEN 50
vwenb wenb_src 0 pwl(0 0 {tramp} {vdd} {tc(0)+ton} {vdd} {tc(0)+ton+tedge} 0 {tc(0)+toff} 0 {tc(0)+toff+tedge} {vdd})
rwenb wenb_src WEN_B 50
vrwwl rwwl_src 0 pwl(0 0 {tc(0)+ton} 0 {tc(0)+ton+tedge} {vdd} {tc(0)+toff} {vdd} {tc(0)+toff+tedge} 0)
rrwwl rwwl_src RWWL_IN 50
vdpulse dpulse_src 0 pwl(0 0 {tc(2)-2n} 0 {tc(2)-2n+tedge} {vdd})
rdpulse dpulse_src DPULSE 50
vsae sae_src 0 0
rsae sae_src SAE 50
visob isob_src 0 pwl(0 0 {tramp} {vdd})
risob isob_src ISO_B 50

* DATA
* Column a takes reference Q = 0 and steps BL; column b takes Q = 1 and steps BLB.
vda da_src 0 0
rda da_src DA 50
vdb db_src 0 pwl(0 0 {tramp} {vdd})
rdb db_src DB 50

* COLUMNS
* The unselected word lines are held low by their drivers.
xa BLA BLBA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_FAR RWWL PCH_B PCH_B TLOAD WEN WEN_B DA SAE ISO_B SATA SACA VDD 0 column
xb BLB BLBB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_FAR RWWL PCH_B PCH_B TLOAD WEN WEN_B DB SAE ISO_B SATB SACB VDD 0 column

* PULSE PATH AND RWL LOAD
* The other 14 columns' reference cells load RWL and RWWL. Their bitlines sit at VDD.
* They share one bias, so one copy with every device at m = 14 stands for them.
xpulse CLK DPULSE RWWL_IN RWL RWL_FAR RWWL VDD 0 wlpt_pulse_path
xload VDD VDD RWL RWWL VDD 0 refcell_row_load copies=14

* REPLICA FLIP LEVEL
* A second timer holds RWL high while its CR is ramped down at 2 mV/ns, slow against the cell's
* own regeneration, so its flip is quasi-static. CR is an inner net, driven here by name. The
* ramp starts at 0.75 VDD, above every corner's flip level.
xflip RWL_FLIP DONE_FLIP VDD 0 pulse_timer
vrwlflip rwlflip_src 0 pwl(0 0 {tflipon} 0 {tflipon+tedge} {vdd})
rrwlflip rwlflip_src RWL_FLIP 50
vcrflip xflip.cr 0 pwl(0 0 {tramp} {vdd} {tflipon+5n} {vdd} {tflipon+10n} {0.75*vdd} {tflipon+10n+0.45*vdd/2e6} {0.3*vdd})

.csparam vddval = {vdd}
.csparam tfirstpulse = {tc(2)}
.csparam periodval = {period}
.csparam npulseval = {npulse}
.csparam tslowval = {tslow}
.csparam tendval = {tend}

* Before it flips, the replica's Q and QB drift slowly and evenly, and at trtol=1 the solver
* took single steps of about 0.6 ns across the start of the flip, ending some pulses 0.2 ns
* early. At 0.6 every pulse after the first agrees within 10 ps (tt).
.option trtol=0.6

.control
save BLA BLBB RWL RWL_FAR CLK xpulse.xtimer.qb xpulse.xtimer.cr xflip.cr xflip.qb
tran 20p $&tendval 0 2n
let np = length(time)
echo time_points = $&np

* STEPS
let steps_bl_a = v(bla)
let steps_bl_b = v(blbb)
let steps_t0 = tfirstpulse - 0.3n
let steps_period = periodval
let steps_count = npulseval
let steps_vdd = vddval
let steps_pulse = v(rwl_far)
let steps_flip = v(xpulse.xtimer.qb)
.include benches/wlpt_step_figures.sp
.include benches/wlpt_step_levels.sp

* TRIP LEVEL
* CR in the first pulse as the replica's QB passes VDD/2 and as the far end of RWL starts to
* fall, beside the replica's own quasi-static flip level. Once flipped, the replica pulls CR down
* through its access devices, so CR falls fast between the two.
let trip_edge = 0.9*vddval
let trip_half = 0.5*vddval
let trip_fall_at = -1
let trip_flip_at = -1
let cr_at_flip = -1e9
let cr_at_fall = -1e9
let vflip = -1e9
meas tran trip_flip_at when v(xpulse.xtimer.qb)=$&trip_half rise=1 td=$&tfirstpulse
meas tran trip_fall_at when v(rwl_far)=$&trip_edge fall=1 td=$&tfirstpulse
let trip_to = tfirstpulse + periodval
if (trip_flip_at gt tfirstpulse) and (trip_flip_at lt trip_to)
  meas tran cr_at_flip find v(xpulse.xtimer.cr) at=$&trip_flip_at
end
if (trip_fall_at gt tfirstpulse) and (trip_fall_at lt trip_to)
  meas tran cr_at_fall find v(xpulse.xtimer.cr) at=$&trip_fall_at
end
meas tran vflip find v(xflip.cr) when v(xflip.qb)=$&trip_half rise=1
if (cr_at_flip gt -1e8) and (cr_at_fall gt -1e8) and (vflip gt 0.3*vddval) and (vflip lt 0.75*vddval)
  echo cr_at_flip_v = $&cr_at_flip
  echo cr_at_fall_v = $&cr_at_fall
  echo vflip_v = $&vflip
else
  echo error: the trip level could not be measured
end

* SLOW CLOCK
* RWL pulses counted over one 10 MHz cycle, from its CLK edge to the end of the run.
let rwl_high = v(rwl_far) gt 0.5*vddval
let rwl_count = length(rwl_high)
let rwl_rise = (rwl_high[1,rwl_count-1] - rwl_high[0,rwl_count-2]) gt 0.5
let rwl_window = time[1,rwl_count-1] gt tslowval
let slow_pulses = mean(rwl_rise*rwl_window)*(rwl_count-1)
echo slow_clock_pulses = $&slow_pulses
.endc
.end
