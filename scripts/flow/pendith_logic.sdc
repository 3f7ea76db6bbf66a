# Pendith logic constraints

current_design pendith_logic

# Clock at 16 MHz
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive the inputs from the SoC's registers
# The SoC launches code and the controls on the same clock, and its clock to
# output time and wire leave about a third of the period.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# Load the outputs with a switch driver and its wire
# The switches are not clocked, so the output budget only keeps the bits
# settled early in the period.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
