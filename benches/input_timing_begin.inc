save clk xctl.a0_q d0 xctl.ckd xctl.xtime.go rwl_in xctl.xstress.go xctl.rd_q xctl.wr_q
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

