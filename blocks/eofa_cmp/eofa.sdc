# eofa_comp / eofa_cell: port-to-port paths under a virtual clock; 0.1 ns input transitions and
# 10 fF on every output, the datasheets' point
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.1 [all_inputs]
