current_design subtank_ctrl

# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.15 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# The post-CTS hook and the slack report set ::clock_tree_built, so one file serves before and after CTS
if {[info exists ::clock_tree_built]} {
  set_propagated_clock [get_clocks clk]
}

# PORTS
set data_inputs [all_inputs -no_clocks]
set_input_delay [expr {0.25 * $clk_period}] -clock clk $data_inputs
set_output_delay [expr {0.25 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
