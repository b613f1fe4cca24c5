Fenmark model parameters: charge of one reference pulse against the bitline level
.include build/netlist/refcell_row_load.spice
.include benches/wlpt_common.sp

* Twelve reference read paths, their drains held from ground to VDD, sit on RWL in place of
* twelve of the row's reference cells. The levels lie closer together near ground, where the
* pulse charge changes sign. Each prints the charge that one pulse draws,
* averaged over pulses 2 to 4, since the first starts from the timer's power-up state. The
* charge holds the RWL edges and what flows after the replica flips. It also holds the charge
* that the long channels give back to the drain as RWL falls, which at low drain levels is a
* large share of the pulse, and which a read current taken with RWL held high leaves out.
.param npulse=4
.param tend={tc(npulse+2)}

* SUPPLY AND CLOCK
vvdd VDD 0 pwl(0 0 {tramp} {vdd})
vclk clk_src 0 pulse(0 {vdd} {tc(0)} {tedge} {tedge} {period/2-tedge} {period} {npulse+2})
rclk clk_src CLK 50

* CONTROL
* As in the steps deck: cycle 0 writes the reference row, cycle 1 is idle with TM = 1, then
* pulse cycles.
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
vda da_src 0 0
rda da_src DA 50
vdb db_src 0 pwl(0 0 {tramp} {vdd})
rdb db_src DB 50

* COLUMNS AND PULSE PATH
xa BLA BLBA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_FAR RWWL PCH_B PCH_B TLOAD WEN WEN_B DA SAE ISO_B SATA SACA VDD 0 column
xb BLB BLBB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_FAR RWWL PCH_B PCH_B TLOAD WEN WEN_B DB SAE ISO_B SATB SACB VDD 0 column
xpulse CLK DPULSE RWWL_IN RWL RWL_FAR RWWL VDD 0 wlpt_pulse_path
xload VDD VDD RWL RWWL VDD 0 refcell_row_load copies=2

* READ PATHS
* Each drain is low while RWWL writes Q = 0 in cycle 0, then held.
vdrain0 drain0 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0*vdd})
vdrain1 drain1 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.015*vdd})
vdrain2 drain2 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.03*vdd})
vdrain3 drain3 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.06*vdd})
vdrain4 drain4 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.1*vdd})
vdrain5 drain5 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.15*vdd})
vdrain6 drain6 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.25*vdd})
vdrain7 drain7 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.35*vdd})
vdrain8 drain8 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.5*vdd})
vdrain9 drain9 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.65*vdd})
vdrain10 drain10 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {0.8*vdd})
vdrain11 drain11 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {1*vdd})
rpath0 drain0 PATH0 50
rpath1 drain1 PATH1 50
rpath2 drain2 PATH2 50
rpath3 drain3 PATH3 50
rpath4 drain4 PATH4 50
rpath5 drain5 PATH5 50
rpath6 drain6 PATH6 50
rpath7 drain7 PATH7 50
rpath8 drain8 PATH8 50
rpath9 drain9 PATH9 50
rpath10 drain10 PATH10 50
rpath11 drain11 PATH11 50
xpath0 PATH0 VDD RWL_FAR RWWL VDD 0 refcell
xpath1 PATH1 VDD RWL_FAR RWWL VDD 0 refcell
xpath2 PATH2 VDD RWL_FAR RWWL VDD 0 refcell
xpath3 PATH3 VDD RWL_FAR RWWL VDD 0 refcell
xpath4 PATH4 VDD RWL_FAR RWWL VDD 0 refcell
xpath5 PATH5 VDD RWL_FAR RWWL VDD 0 refcell
xpath6 PATH6 VDD RWL_FAR RWWL VDD 0 refcell
xpath7 PATH7 VDD RWL_FAR RWWL VDD 0 refcell
xpath8 PATH8 VDD RWL_FAR RWWL VDD 0 refcell
xpath9 PATH9 VDD RWL_FAR RWWL VDD 0 refcell
xpath10 PATH10 VDD RWL_FAR RWWL VDD 0 refcell
xpath11 PATH11 VDD RWL_FAR RWWL VDD 0 refcell

.csparam tfirstpulse = {tc(2)}
.csparam periodval = {period}
.csparam tendval = {tend}
.option trtol=0.6

.control
save RWL_FAR drain0 drain1 drain2 drain3 drain4 drain5 drain6 drain7 drain8 drain9 drain10 drain11 PATH0 PATH1 PATH2 PATH3 PATH4 PATH5 PATH6 PATH7 PATH8 PATH9 PATH10 PATH11
tran 20p $&tendval 0 2n
let charge_void = 0
foreach path 0 1 2 3 4 5 6 7 8 9 10 11
  unlet charge_current
  let charge_current = (v(drain$path) - v(path$path))/50
  let charge_sum = 0
  let charge_cycle = 1
  while charge_cycle lt 4
    let charge_from = tfirstpulse - 0.3n + charge_cycle*periodval
    let charge_to = charge_from + periodval
    let charge_pulse = -1e9
    meas tran charge_pulse integ charge_current from=$&charge_from to=$&charge_to
    if charge_pulse lt -1e8
      let charge_void = 1
    end
    let charge_sum = charge_sum + charge_pulse
    let charge_cycle = charge_cycle + 1
  end
  let charge_mean = charge_sum/3
  let charge_drain = -1e9
  meas tran charge_drain find v(drain$path) at=$&charge_from
  echo drain_$path = $&charge_drain
  echo charge_$path = $&charge_mean
end
if charge_void ne 0
  echo error: a pulse charge could not be measured
end
.endc
.end
