current_design sumcolp_cal

# CLOCK
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORTS
# Each port gets a fifth of the period. The comparator's latch answers within about 2 ns of
# the strobe, well inside that budget.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en cmp}]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {en cmp}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# en clears every register at once and is released through the two-flop synchroniser,
# whose first stage may go metastable by design.
set_false_path -from [get_ports en]
