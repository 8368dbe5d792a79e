current_design march_c

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# MACRO READ DATA
# dout is compared at the rising edge after its read's own. It is valid 8 ns after the edge at
# the low-voltage floor, and holds until the next read's access, at least 0.9 ns after the edge.
set_input_delay -clock clk -max 8.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.9 [get_ports {dout[*]}]

# rst comes from a rising-edge register on clk, so it gets a quarter cycle of outside delay.
set_input_delay -clock clk -max 5.0 [get_ports rst]
set_input_delay -clock clk -min 0.0 [get_ports rst]

# MACRO SETUP AND HOLD
set macro_inputs [get_ports {addr[*] we din[*]}]
set_output_delay -clock clk -max 2.0 $macro_inputs
set_output_delay -clock clk -min -1.0 $macro_inputs

# TESTER OUTPUTS
# The tester samples fail_map, column_map, done and pass at the rising edge after they change,
# and half of that cycle is left to the board.
set tester_outputs [get_ports {fail_map[*] column_map[*] done pass}]
set_output_delay -clock clk -max 10.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
