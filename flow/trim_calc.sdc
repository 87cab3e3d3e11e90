current_design trim_calc

# the flow reads clk_period by name for synthesis
set clk_period 50.0
set port_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester and trim pins
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# the tester may change an input right at the clock edge, so hold is judged
# from zero; rst_n is timed like the data inputs, for recovery and removal
set_input_delay -clock clk -max $port_budget $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
