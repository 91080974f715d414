current_design probe_ctrl

# cfg_clk at the 125 MHz of the pattern bench
set period 8.0
create_clock -name cfg_clk -period $period [get_ports cfg_clk]
set_clock_uncertainty 0.1 [get_clocks cfg_clk]

set inputs [delete_from_list [all_inputs] [get_ports cfg_clk]]
# the tester sets the configuration pins half a period ahead of the edge
set_input_delay [expr {0.5 * $period}] -clock cfg_clk $inputs
set_output_delay [expr {0.2 * $period}] -clock cfg_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
