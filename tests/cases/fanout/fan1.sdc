# 45 ps input ramp, 3.6 fF on the output
set_input_transition 0.045 [get_ports a]
set_load 0.0036 [get_ports {y1}]
