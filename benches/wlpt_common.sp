* TIMING
* Cycle c starts with the CLK edge at tc(c). The offsets stand in for the self-timed control:
* precharge off, word line and WEN on, word line and WEN off, precharge on again.
.param period=20n tramp=1n tedge=100p
.param tfirst=3n
.param tpoff=0.1n ton=0.6n toff=4.6n tpon=5n
.func tc(c) {tfirst + c*period}

* REFERENCE PULSE PATH
* The latch is set by CLK with DPULSE high and cleared by the pulse timer, so a pulse cycle
* gives exactly one RWL pulse whatever the CLK duty cycle.
.subckt wlpt_pulse_path CLK DPULSE RWWL_IN RWL RWL_FAR RWWL VDD VSS
xlatch CLK DPULSE DONE_B VSS VSS VDD VDD RWL_IN sky130_fd_sc_hd__dfrtp_1
xdriver RWL_IN RWWL_IN RWL RWWL VDD VSS rwl_driver
xtimer RWL_FAR DONE_B VDD VSS pulse_timer
* RWL wire across 16 columns, about 70 um of metal 1 at 0.9 ohm/um and 0.15 fF/um
rwire1 RWL RWL_MID 30
rwire2 RWL_MID RWL_FAR 30
cwire1 RWL_MID VSS 5f
cwire2 RWL_FAR VSS 5f
.ends
