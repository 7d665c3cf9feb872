# OpenSTA: report_edges and report_dcalc of every input to output pin pair of every instance.
# Set by the caller: ALDRIFT_LIBERTY, ALDRIFT_VERILOG, ALDRIFT_TOP, ALDRIFT_SDC and ALDRIFT_DIGITS.
read_liberty $::env(ALDRIFT_LIBERTY)
read_verilog $::env(ALDRIFT_VERILOG)
link_design $::env(ALDRIFT_TOP)
read_sdc $::env(ALDRIFT_SDC)
set digits $::env(ALDRIFT_DIGITS)

set instances {}
foreach instance [get_cells *] {
  lappend instances [get_full_name $instance]
}

# report_dcalc prints no `when`, so report_edges names the condition of each arc set first,
# in the same order
foreach instance [lsort $instances] {
  set inputs {}
  set outputs {}
  foreach pin [get_pins $instance/*] {
    switch [get_property $pin direction] {
      input {lappend inputs [get_property $pin lib_pin_name]}
      output {lappend outputs [get_property $pin lib_pin_name]}
    }
  }
  foreach to [lsort $outputs] {
    foreach from [lsort $inputs] {
      set from_pin [get_pins $instance/$from]
      set to_pin [get_pins $instance/$to]
      if {[llength [get_timing_edges -from $from_pin -to $to_pin]] == 0} {
        continue
      }
      puts "== arcs $instance $from $to"
      report_edges -from $from_pin -to $to_pin -digits $digits
      puts "== dcalc $instance $from $to"
      report_dcalc -from $from_pin -to $to_pin -max -digits $digits
    }
  }
}
