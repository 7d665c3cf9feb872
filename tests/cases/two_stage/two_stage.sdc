# b and c fix the senses of u1 and u2; a has no input transition (ideal edge)
create_clock -name vclk -period 2.0
set_input_delay 0.1 -clock vclk [get_ports {a b c d}]
set_input_delay 0.3 -clock vclk [get_ports s]
set_input_transition 0.08 [get_ports {b c d}]
set_input_transition 0.4 [get_ports s]
set_output_delay 0.2 -clock vclk [all_outputs]
set_load 0.015 [get_ports x]
set_load 0.04 [get_ports {y z}]
set_case_analysis 1 [get_ports b]
set_case_analysis 0 [get_ports c]
