# a has no input transition (ideal edge) and w no load (bare port)
create_clock -name vclk -period 2.0
set_input_delay 0.4 -clock vclk [get_ports {a b c d e}]
set_input_delay 0.0 -clock vclk [get_ports s]
set_input_transition 0.05 [get_ports {b c d e}]
set_input_transition 1.0 [get_ports s]
set_output_delay 0.2 -clock vclk [all_outputs]
set_load 0.02 [get_ports y]
set_load 0.05 [get_ports z]
set_case_analysis 1 [get_ports e]
