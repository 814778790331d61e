# Demonstration block constraints

# Clock the shift register at the 64 kHz reference on its port, and time the combinational paths on
# a virtual clock of the same period
create_clock -name clk -period 15625 [get_ports clk]
create_clock -name reference -period 15625

# Keep the two clocks apart, because the lane that feeds the shift register comes from an input that
# no clock launches
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks reference]

# Ports
set_input_delay 0 -clock reference [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock reference [delete_from_list [all_outputs] [get_ports shift*]]
set_output_delay 0 -clock clk [get_ports shift*]
set_load 0.0298 [all_outputs]
