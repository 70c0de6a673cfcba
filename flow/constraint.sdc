current_design hebrailamp_calibration

set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# MARGIN
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# Each input is synchronised, or for code_in held steady around the load edge. The input delay
# only bounds the wires, and no hold check applies.
set asynchronous_inputs [get_ports {reset_n cal_start load code_in[*] bias_ok decision}]
set_input_delay 20 -clock clk $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
# The level shifters and the analog switches take the outputs well inside a cycle.
set_output_delay 20 -clock clk [all_outputs]
set_output_delay 0 -min -clock clk [all_outputs]
