# ============================================================================
# constraint.sdc : 50 MHz conversion clock with a 5% derate
# ============================================================================
current_design conversion_control

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The analog inputs come through two-flop synchronisers and the outputs go to
# level shifters; both get a fifth of the period.
set_input_delay  4.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 4.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
