current_design wlpt_sequencer

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# DOUT comes from the macro, which drives it at most 4.0 ns after CLK (the access limit) and
# never sooner than 1.0 ns after it (1.65 ns at ff).
set_input_delay -clock clk -max 4.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {dout[*]}]

# The test controller launches start, code and rst_n from its own flip-flops on the same clock.
set controls [get_ports {start code[*] rst_n}]
set_input_delay -clock clk -max 6.0 $controls
set_input_delay -clock clk -min 0.5 $controls
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# OUTPUTS
# The macro samples CE, WE, REF, TM, A and DIN on the rising CLK edge. The datasheet asks a
# setup and a hold of 0.5 ns at its pins (at most 0.15 and 0.11 ns at the capture flops, input
# timing sweep, schematic control). Settling 3.0 ns before the edge leaves room for the wire
# and the clock skew between the two blocks.
set macro_pins [get_ports {ce we ref_row tm addr[*] din[*]}]
set_output_delay -clock clk -max 3.0 $macro_pins
set_output_delay -clock clk -min -0.5 $macro_pins
set_load 0.010 $macro_pins

# Status goes back to the test controller's flip-flops.
set status [get_ports {busy done fail fail_addr[*]}]
set_output_delay -clock clk -max 6.0 $status
set_output_delay -clock clk -min 0.0 $status
set_load 0.020 $status
