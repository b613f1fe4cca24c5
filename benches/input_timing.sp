Fenmark input setup and hold at the control block's capture flops

.include benches/input_timing_circuit.inc

.control
.include benches/input_timing_begin.inc

* CASE A0
set probe = xctl.a0_q
set edge_param = rise_a0
.include benches/input_case.inc
let a0_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "a0_setup_ps = $&a0_setup_ps"
alterparam rise_a0 = $&tstaticval
set edge_param = fall_a0
.include benches/input_case.inc
let a0_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "a0_hold_ps = $&a0_hold_ps"
alterparam rise_a0 = $&neverval
alterparam fall_a0 = $&never2

* CASE DIN0
* The data registers are clocked in write cycles only, so CE and WE are high from before the
* first edge, which then clears D0.
alterparam rise_ce = $&tearlyval
alterparam rise_we = $&tearlyval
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

* CASE WE INTO THE DATA CLOCK
* The clock gate of the data registers must pass the edge.
alterparam rise_ce = $&tstaticval
set probe = xctl.ckd
set edge_param = rise_we
.include benches/input_case.inc
let we_data_setup_ps = -1e12*boundary
let worst_setup = max(worst_setup, -boundary)
echo "we_data_setup_ps = $&we_data_setup_ps"
alterparam rise_we = $&tstaticval
set edge_param = fall_we
.include benches/input_case.inc
let we_data_hold_ps = 1e12*boundary
let worst_hold = max(worst_hold, boundary)
echo "we_data_hold_ps = $&we_data_hold_ps"
alterparam rise_ce = $&neverval
alterparam fall_ce = $&never2
alterparam rise_we = $&neverval
alterparam fall_we = $&never2

* CASE CE INTO CYCLE
set probe = xctl.xtime.go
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

.include benches/input_timing_figures.inc
.endc
.end
