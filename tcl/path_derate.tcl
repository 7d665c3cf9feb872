# OpenSTA: one path of a design on its Liberty alone, then with a derate file, for a rising and a falling start.
# Set by the caller: ALDRIFT_LIBERTY, ALDRIFT_VERILOG, ALDRIFT_TOP, ALDRIFT_SDC, ALDRIFT_DERATE,
# ALDRIFT_FROM (input port) and ALDRIFT_TO (output port).
read_liberty $::env(ALDRIFT_LIBERTY)
read_verilog $::env(ALDRIFT_VERILOG)
link_design $::env(ALDRIFT_TOP)
read_sdc $::env(ALDRIFT_SDC)

proc report_path {title} {
  foreach edge {rise fall} {
    puts "== $title $edge"
    report_checks -path_delay max -${edge}_from [get_ports $::env(ALDRIFT_FROM)] -to [get_ports $::env(ALDRIFT_TO)] \
      -unconstrained -digits 6
  }
}

report_path path
source $::env(ALDRIFT_DERATE)
report_path "derated path"
