# Sequencer constraints

current_design sequencer

# tester clock, 50 MHz at most
set period 20.0
create_clock -name tclk -period $period [get_ports tclk]
set_clock_uncertainty 0.2 [get_clocks tclk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester pins: TMODE is the asynchronous reset and changes a fifth of a period from the clock
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports tmode]
set_input_delay -clock tclk [expr {0.2 * $period}] [get_ports tmode]

# power-on reset from the analog POR on VDDT: it lets go once, microseconds before the first clock
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports por_n]
set_input_delay -clock tclk [expr {0.2 * $period}] [get_ports por_n]

# outputs drive the level shifter and the analog gates across the macro
set_load 0.05 [all_outputs]
set_output_delay -clock tclk [expr {0.2 * $period}] [all_outputs]
