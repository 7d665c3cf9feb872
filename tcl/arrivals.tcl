# OpenSTA: the latest rise and fall arrival at each output port of a design timed with one SDF.
# Set by the caller: ALDRIFT_LIBERTY, ALDRIFT_VERILOG, ALDRIFT_TOP, ALDRIFT_SDC, ALDRIFT_SDF.
read_liberty $::env(ALDRIFT_LIBERTY)
read_verilog $::env(ALDRIFT_VERILOG)
link_design $::env(ALDRIFT_TOP)
read_sdc $::env(ALDRIFT_SDC)
read_sdf $::env(ALDRIFT_SDF)

foreach port [all_outputs] {
  set name [get_full_name $port]
  foreach edge {rise fall} {
    puts "== arrival $name $edge"
    report_checks -path_delay max -${edge}_to $port -digits 4
  }
}
