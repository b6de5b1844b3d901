# egret_block constraints: the values of spec.yaml `block` (tests/test_01_spec.py
# compares them).  Units are the Liberty's: ns and pF.
# The block is combinational: a virtual clock gives each input-to-output path a budget
# of one period less the input and output delays.
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
