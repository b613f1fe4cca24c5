* SCHEDULE
* Each pass writes the cell under test (word 0), writes the inverse to the reference row, runs one
* idle cycle with TM = 1, k pulse cycles, one stress cycle and one idle cycle with TM = 0.
* The first pass writes D = 1, the second D = 0.
.param k={wlpt_code}
.param npass={k+5}
.param tend={tc(2*npass)}
.func pass(p) {p*npass}
.func stress(p) {p*npass + k + 3}

* SUPPLY
vvdd VDD 0 pwl(0 0 {tramp} {vdd})

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {tc(0)} {tedge} {tedge} {period/2-tedge} {period} {2*npass})
rclk clk_src CLK 50

* CONTROL
vpchb pchb_src 0 pwl(0 0
+ {tc(pass(0))+tpoff} 0 {tc(pass(0))+tpoff+tedge} {vdd} {tc(pass(0))+tpon} {vdd} {tc(pass(0))+tpon+tedge} 0
+ {tc(pass(0)+1)+tpoff} 0 {tc(pass(0)+1)+tpoff+tedge} {vdd} {tc(pass(0)+1)+tpon} {vdd} {tc(pass(0)+1)+tpon+tedge} 0
+ {tc(pass(0)+3)+tpoff} 0 {tc(pass(0)+3)+tpoff+tedge} {vdd} {tc(stress(0)+1)+tpoff} {vdd} {tc(stress(0)+1)+tpoff+tedge} 0
+ {tc(pass(1))+tpoff} 0 {tc(pass(1))+tpoff+tedge} {vdd} {tc(pass(1))+tpon} {vdd} {tc(pass(1))+tpon+tedge} 0
+ {tc(pass(1)+1)+tpoff} 0 {tc(pass(1)+1)+tpoff+tedge} {vdd} {tc(pass(1)+1)+tpon} {vdd} {tc(pass(1)+1)+tpon+tedge} 0
+ {tc(pass(1)+3)+tpoff} 0 {tc(pass(1)+3)+tpoff+tedge} {vdd} {tc(stress(1)+1)+tpoff} {vdd} {tc(stress(1)+1)+tpoff+tedge} 0)
rpchb pchb_src PCH_B 50
vtload tload_src 0 pwl(0 0
+ {tc(pass(0)+2)+tpoff} 0 {tc(pass(0)+2)+tpoff+tedge} {vdd} {tc(stress(0)+1)+tpoff} {vdd} {tc(stress(0)+1)+tpoff+tedge} 0
+ {tc(pass(1)+2)+tpoff} 0 {tc(pass(1)+2)+tpoff+tedge} {vdd} {tc(stress(1)+1)+tpoff} {vdd} {tc(stress(1)+1)+tpoff+tedge} 0)
rtload tload_src TLOAD 50
vwen wen_src 0 pwl(0 0
+ {tc(pass(0))+ton} 0 {tc(pass(0))+ton+tedge} {vdd} {tc(pass(0))+toff} {vdd} {tc(pass(0))+toff+tedge} 0
+ {tc(pass(0)+1)+ton} 0 {tc(pass(0)+1)+ton+tedge} {vdd} {tc(pass(0)+1)+toff} {vdd} {tc(pass(0)+1)+toff+tedge} 0
+ {tc(pass(1))+ton} 0 {tc(pass(1))+ton+tedge} {vdd} {tc(pass(1))+toff} {vdd} {tc(pass(1))+toff+tedge} 0
+ {tc(pass(1)+1)+ton} 0 {tc(pass(1)+1)+ton+tedge} {vdd} {tc(pass(1)+1)+toff} {vdd} {tc(pass(1)+1)+toff+tedge} 0)
rwen wen_src WEN 50
vwenb wenb_src 0 pwl(0 0 {tramp} {vdd}
+ {tc(pass(0))+ton} {vdd} {tc(pass(0))+ton+tedge} 0 {tc(pass(0))+toff} 0 {tc(pass(0))+toff+tedge} {vdd}
+ {tc(pass(0)+1)+ton} {vdd} {tc(pass(0)+1)+ton+tedge} 0 {tc(pass(0)+1)+toff} 0 {tc(pass(0)+1)+toff+tedge} {vdd}
+ {tc(pass(1))+ton} {vdd} {tc(pass(1))+ton+tedge} 0 {tc(pass(1))+toff} 0 {tc(pass(1))+toff+tedge} {vdd}
+ {tc(pass(1)+1)+ton} {vdd} {tc(pass(1)+1)+ton+tedge} 0 {tc(pass(1)+1)+toff} 0 {tc(pass(1)+1)+toff+tedge} {vdd})
rwenb wenb_src WEN_B 50
vrwwl rwwl_src 0 pwl(0 0
+ {tc(pass(0)+1)+ton} 0 {tc(pass(0)+1)+ton+tedge} {vdd} {tc(pass(0)+1)+toff} {vdd} {tc(pass(0)+1)+toff+tedge} 0
+ {tc(pass(1)+1)+ton} 0 {tc(pass(1)+1)+ton+tedge} {vdd} {tc(pass(1)+1)+toff} {vdd} {tc(pass(1)+1)+toff+tedge} 0)
rrwwl rwwl_src RWWL_IN 50
vdpulse dpulse_src 0 pwl(0 0
+ {tc(pass(0)+3)-2n} 0 {tc(pass(0)+3)-2n+tedge} {vdd} {tc(stress(0))-2n} {vdd} {tc(stress(0))-2n+tedge} 0
+ {tc(pass(1)+3)-2n} 0 {tc(pass(1)+3)-2n+tedge} {vdd} {tc(stress(1))-2n} {vdd} {tc(stress(1))-2n+tedge} 0)
rdpulse dpulse_src DPULSE 50
vsae sae_src 0 0
rsae sae_src SAE 50
visob isob_src 0 pwl(0 0 {tramp} {vdd})
risob isob_src ISO_B 50

* DATA
* D is the background in the cell's write cycle and its inverse in the reference write.
vd d_src 0 pwl(0 0
+ {tc(pass(0))} 0 {tc(pass(0))+tedge} {vdd} {tc(pass(0)+1)} {vdd} {tc(pass(0)+1)+tedge} 0
+ {tc(pass(1)+1)} 0 {tc(pass(1)+1)+tedge} {vdd} {tc(pass(1)+2)} {vdd} {tc(pass(1)+2)+tedge} 0)
rd d_src D 50

* WORD LINE
* Word 0 opens in its write cycles from the bench, and in the stress cycles from the stress path
* of the control, set by the CLK edge and cleared by its own timer.
vpa pa_src 0 pwl(0 0
+ {tc(pass(0))+ton} 0 {tc(pass(0))+ton+tedge} {vdd} {tc(pass(0))+toff} {vdd} {tc(pass(0))+toff+tedge} 0
+ {tc(pass(1))+ton} 0 {tc(pass(1))+ton+tedge} {vdd} {tc(pass(1))+toff} {vdd} {tc(pass(1))+toff+tedge} 0)
rpa pa_src PA_WRITE 50
vstress stress_src 0 pwl(0 0
+ {tc(stress(0))-2n} 0 {tc(stress(0))-2n+tedge} {vdd} {tc(stress(0))+2n} {vdd} {tc(stress(0))+2n+tedge} 0
+ {tc(stress(1))-2n} 0 {tc(stress(1))-2n+tedge} {vdd} {tc(stress(1))+2n} {vdd} {tc(stress(1))+2n+tedge} 0)
rstress stress_src STRESS_D 50
xstress CLK STRESS_D STRESS_EN VDD 0 stress_path
xpa PA_WRITE STRESS_EN 0 0 VDD VDD PA sky130_fd_sc_hd__or2_1
vpb pb_src 0 pwl(0 0 {tramp} {vdd})
rpb pb_src PB 50
xrow PA PB VDD WL0 VDD 0 wl_driver

* PULSE PATH
xpulse CLK DPULSE RWWL_IN RWL RWL_FAR RWWL VDD 0 wlpt_pulse_path
