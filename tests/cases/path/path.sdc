# The side inputs hold every stage in one state. xnor_b high makes u4 A positive unate, and
# mux_a1 high puts u5 A0 in the state where both data pins differ when A0 falls.
set_input_transition 0.1 [get_ports in]
set_load 0.05 [get_ports out]
set_case_analysis 1 [get_ports {nand_b nand_c}]
set_case_analysis 1 [get_ports aoi_a2]
set_case_analysis 0 [get_ports {aoi_b1 aoi_b2}]
set_case_analysis 0 [get_ports oai_a2]
set_case_analysis 1 [get_ports oai_b1]
set_case_analysis 1 [get_ports xnor_b]
set_case_analysis 0 [get_ports mux_s]
set_case_analysis 1 [get_ports mux_a1]
