# ------------------------------------------------------------------------------
# constraint.sdc                    1 MHz calibration clock of vitreg_cal
# ------------------------------------------------------------------------------

current_design vitreg_cal

set clock_period 1000.0
set io_delay     [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# cmp settles more than a cycle before it is sampled, and rst_n is released
# by the power-on reset long after the supply is up. Both are still timed
# against the clock with the same budget as the outputs.
set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
