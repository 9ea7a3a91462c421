current_design gfsk_tx

# CLOCK
# The flow reads clk_period by name to set its synthesis target.
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# PORTS
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {rst data}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
