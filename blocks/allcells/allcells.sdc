# allcells: a self-timed block has no clock; a virtual clock bounds port-to-port paths
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.2 [all_inputs]
