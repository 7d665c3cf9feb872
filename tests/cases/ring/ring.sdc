set_load 0.002 [get_ports tap]
