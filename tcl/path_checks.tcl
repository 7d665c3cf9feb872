# OpenSTA: one path of a design timed with one SDF, for a rising and a falling start.
# Set by the caller: ALDRIFT_LIBERTY, ALDRIFT_VERILOG, ALDRIFT_TOP, ALDRIFT_SDC, ALDRIFT_SDF,
# ALDRIFT_FROM (input port) and ALDRIFT_TO (output port).
read_liberty $::env(ALDRIFT_LIBERTY)
read_verilog $::env(ALDRIFT_VERILOG)
link_design $::env(ALDRIFT_TOP)
read_sdc $::env(ALDRIFT_SDC)
read_sdf $::env(ALDRIFT_SDF)

puts "== annotation"
report_annotated_delay -cell -report_unannotated

# the path has no clock, so it is reported as unconstrained
foreach edge {rise fall} {
  puts "== path $edge"
  report_checks -path_delay max -${edge}_from [get_ports $::env(ALDRIFT_FROM)] -to [get_ports $::env(ALDRIFT_TO)] \
    -unconstrained -digits 6
}
