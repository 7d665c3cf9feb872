# OpenSTA: read a design with one SDF of the calculator, list its annotation and time it.
# Set by the caller: ALDRIFT_LIBERTY, ALDRIFT_VERILOG, ALDRIFT_TOP, ALDRIFT_SDC, ALDRIFT_SDF.
read_liberty $::env(ALDRIFT_LIBERTY)
read_verilog $::env(ALDRIFT_VERILOG)
link_design $::env(ALDRIFT_TOP)
read_sdc $::env(ALDRIFT_SDC)
read_sdf $::env(ALDRIFT_SDF)

puts "== annotation"
report_annotated_delay -cell -report_unannotated

puts "== paths"
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
