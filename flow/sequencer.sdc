# Sequencer timing constraints

current_design sequencer

# Clock
# 160 MHz, eight periods a conversion
set period 6.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Every output drives a few gate inputs of the phase generator beside it.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# Port budgets from the registers' mean clock arrival
# The comparator's decision may settle as late as the middle of the period before the edge
# that samples it, so sign_in gets half the period. The SAR's inputs and rst_n get a fifth.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {rst_n cal_en cal_sign}]
set_input_delay {*}$outside -max [expr {0.5 * $period}] [get_ports sign_in]
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
