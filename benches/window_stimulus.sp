* TIMING
* The stress flop may power up set, so everything waits for its timer to clear it. Word 0 is
* written with the background, the bitlines and MIM loads are precharged, the stepped bitline
* is then set to vtrial through a transmission gate and released, and a stress cycle follows.
.param tramp=1n tedge=100p
.param twrite=22n tset=30n trelease=37n tstress=40n tend=64n
.param lev_bl={data > 0.5 ? vtrial : vdd}
.param lev_blb={data > 0.5 ? vdd : vtrial}

* SUPPLY
vvdd VDD 0 pwl(0 0 {tramp} {vdd})

* CLOCK
vclk clk_src 0 pwl(0 0 {tstress} 0 {tstress+tedge} {vdd} {tstress+10n} {vdd} {tstress+10n+tedge} 0)
rclk clk_src CLK 50
vstress stress_src 0 pwl(0 0 {tstress-2n} 0 {tstress-2n+tedge} {vdd} {tstress+2n} {vdd} {tstress+2n+tedge} 0)
rstress stress_src STRESS_D 50

* CONTROL
* Precharge is off for the write and from the set phase on; the MIM loads join after the write.
vpchb pchb_src 0 pwl(0 0 {twrite-0.5n} 0 {twrite-0.5n+tedge} {vdd} {twrite+5n} {vdd} {twrite+5n+tedge} 0
+ {tset-0.5n} 0 {tset-0.5n+tedge} {vdd})
rpchb pchb_src PCH_B 50
vtload tload_src 0 pwl(0 0 {twrite+5n} 0 {twrite+5n+tedge} {vdd})
rtload tload_src TLOAD 50
vwen wen_src 0 pwl(0 0 {twrite} 0 {twrite+tedge} {vdd} {twrite+4n} {vdd} {twrite+4n+tedge} 0)
rwen wen_src WEN 50
vwenb wenb_src 0 pwl(0 0 {tramp} {vdd} {twrite} {vdd} {twrite+tedge} 0 {twrite+4n} 0 {twrite+4n+tedge} {vdd})
rwenb wenb_src WEN_B 50
vd d_src 0 pwl(0 0 {tramp} {data*vdd})
rd d_src D 50
vsae sae_src 0 0
rsae sae_src SAE 50
visob isob_src 0 pwl(0 0 {tramp} {vdd})
risob isob_src ISO_B 50
vrwl rwl_src 0 0
rrwl rwl_src RWL 50

* LEVEL SET
vset set_src 0 pwl(0 0 {tset} 0 {tset+tedge} {vdd} {trelease} {vdd} {trelease+tedge} 0)
rset set_src SET 50
vsetb setb_src 0 pwl(0 0 {tramp} {vdd} {tset} {vdd} {tset+tedge} 0 {trelease} 0 {trelease+tedge} {vdd})
rsetb setb_src SET_B 50
vlevbl levbl_src 0 pwl(0 0 {tramp} {lev_bl})
rlevbl levbl_src LEV_BL 50
vlevblb levblb_src 0 pwl(0 0 {tramp} {lev_blb})
rlevblb levblb_src LEV_BLB 50

.subckt level_gate NODE LEVEL SET SET_B VSS VDD
xn NODE SET LEVEL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp NODE SET_B LEVEL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* WORD LINE
* Word 0 opens for the write from the bench and for the stress from the stress path.
vpa pa_src 0 pwl(0 0 {twrite} 0 {twrite+tedge} {vdd} {twrite+4n} {vdd} {twrite+4n+tedge} 0)
rpa pa_src PA_WRITE 50
xstresspath CLK STRESS_D STRESS_EN VDD 0 stress_path
xpa PA_WRITE STRESS_EN 0 0 VDD VDD PA sky130_fd_sc_hd__or2_1
vpb pb_src 0 pwl(0 0 {tramp} {vdd})
rpb pb_src PB 50
xrow PA PB VDD WL0 VDD 0 wl_driver

.csparam tstressval = {tstress}
.csparam tendval = {tend}
.csparam twrittenval = {twrite+6n}
