# swarl_block is combinational: a virtual clock times input-to-output paths.
create_clock -name vclk -period 2.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
