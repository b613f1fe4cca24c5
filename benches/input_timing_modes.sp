Fenmark input setup and hold at the control block's capture flops, test and operation decodes

.include benches/input_timing_circuit.inc

.control
.include benches/input_timing_begin.inc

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

* CASE REF INTO READ
alterparam rise_ce = $&tstaticval
set probe = xctl.rd_q
alterparam rise_ref = $&tstaticval
set edge_param = fall_ref
.include benches/input_case.inc
let ref_read_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "ref_read_setup_ps = $&ref_read_setup_ps"
alterparam rise_ref = $&neverval
alterparam fall_ref = $&never2
set edge_param = rise_ref
.include benches/input_case.inc
let ref_read_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "ref_read_hold_ps = $&ref_read_hold_ps"
alterparam rise_ce = $&neverval
alterparam fall_ce = $&never2
alterparam rise_ref = $&neverval
alterparam fall_ref = $&never2

* CASE WE INTO WRITE
alterparam rise_ce = $&tstaticval
set probe = xctl.wr_q
set edge_param = rise_we
.include benches/input_case.inc
let we_write_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "we_write_setup_ps = $&we_write_setup_ps"
alterparam rise_we = $&tstaticval
set edge_param = fall_we
.include benches/input_case.inc
let we_write_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "we_write_hold_ps = $&we_write_hold_ps"
alterparam rise_ce = $&neverval
alterparam fall_ce = $&never2
alterparam rise_we = $&neverval
alterparam fall_we = $&never2

.include benches/input_timing_figures.inc
.endc
.end
