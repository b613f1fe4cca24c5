* Fenmark stress timing: the word-line enable of a stress cycle

* The stress flop is set by the CLK edge of a stress cycle and cleared by the stress timer, so
* the word line stays open for the timer's width whatever the CLK duty cycle. The enable trails
* the flop by one delay cell, as go_late does, so the predecoder sees the new address first.
.subckt stress_path CK STRESS_D STRESS_EN VDD VSS
xgo CK STRESS_D done_b VSS VSS VDD VDD go sky130_fd_sc_hd__dfrtp_1
xtimer go done_b VDD VSS stress_timer
xlate go STRESS_EN VDD VSS delay_cell
.ends
