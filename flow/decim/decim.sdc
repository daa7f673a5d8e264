# CLOCK
# The platform's makefile reads the period for ABC from the line "set clk_period".
set clk_period 195.3125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set budget [expr {0.2 * $clk_period}]
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay $budget -clock clk $inputs
set_output_delay $budget -clock clk [all_outputs]
set_load 0.01 [all_outputs]
