# OpenSTA: one instance from each input edge to each output edge, before and after a -rise -late derate of 2.
# Set by the caller: ALDRIFT_LIBERTY, ALDRIFT_VERILOG and ALDRIFT_TOP.
read_liberty $::env(ALDRIFT_LIBERTY)
read_verilog $::env(ALDRIFT_VERILOG)
link_design $::env(ALDRIFT_TOP)
set_input_transition 0.1 [get_ports a]
set_load 0.01 [get_ports y]

proc report_edges {title} {
  foreach from {rise fall} {
    foreach to {rise fall} {
      puts "== $title $from $to"
      report_checks -path_delay max -${from}_from [get_ports a] -${to}_to [get_ports y] -unconstrained \
        -digits 6 -format end
    }
  }
}

report_edges plain
set_timing_derate -cell_delay -rise -late 2 [get_cells {u1}]
report_edges derated
