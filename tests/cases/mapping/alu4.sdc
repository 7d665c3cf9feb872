# every input and output against one virtual clock, with slew and load inside the tables
create_clock -name vclk -period 2.0
set_input_delay 0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
