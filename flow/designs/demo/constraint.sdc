# Demonstration block constraints
# The block has no register, so a virtual clock at the 64 kHz reference times its paths.
create_clock -name reference -period 15625
set_input_delay 0 -clock reference [all_inputs]
set_output_delay 0 -clock reference [all_outputs]
set_load 0.0298 [all_outputs]
