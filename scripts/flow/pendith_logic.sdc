# Pendith logic constraints

current_design pendith_logic

# Clock at 16 MHz
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive the inputs from the SoC's registers
# The SoC launches code and the controls on the same clock, and its clock to
# output time and wire leave about a third of the period. The least delay,
# 0.1 ns, is about one flip-flop's clock to output at the fast corner, so the
# flow must pad the input paths for hold.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -clock clk -max 20.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

# Refer the inputs to the clock tree's mean arrival once the tree is built
# An SoC whose tree is balanced with this one launches the inputs when the
# clock reaches these flip-flops, not when it reaches the clock pin. The
# flip-flop clock pin nearest the mean arrival stands for the tree, so each
# corner times the inputs from its own tree delay.
if {[info exists ::clock_tree_built]} {
    set_propagated_clock [all_clocks]
    set clock_pins [all_registers -clock_pins]
    set total 0.0
    foreach pin $clock_pins {
        set total [expr {$total + [get_property $pin arrival_max_rise]}]
    }
    set mean [expr {$total / [llength $clock_pins]}]
    set reference ""
    foreach pin $clock_pins {
        set distance [expr {abs([get_property $pin arrival_max_rise] - $mean)}]
        if {$reference eq "" || $distance < $nearest} {
            set reference $pin
            set nearest $distance
        }
    }
    puts "pendith: inputs timed from [get_full_name $reference], [format %.4f $nearest] ns from the tree's mean arrival of [format %.4f $mean] ns"
    set_input_delay -clock clk -reference_pin $reference -max 20.0 $inputs
    set_input_delay -clock clk -reference_pin $reference -min 0.1 $inputs
}

# Load the outputs with a switch driver and its wire
# The switches are not clocked, so the output budget only keeps the bits
# settled early in the period.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
