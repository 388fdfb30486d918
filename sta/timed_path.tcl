# liberty_file, netlist_file, design, slews, loads and ties come from the caller
read_liberty $liberty_file
read_verilog $netlist_file
link_design $design

foreach {net load} $loads {
  set_load $load [get_nets $net]
}
# A constant pin still passes its own zero slew through its arcs into the slew of the output,
# so the arcs from each tied pin are disabled as well as the pin set by case analysis.
foreach {port instance pin value} $ties {
  set_case_analysis $value [get_ports $port]
  set_disable_timing -from $pin [get_cells $instance]
}

foreach slew $slews {
  set_input_transition $slew [get_ports in]
  foreach from {rise fall} {
    foreach to {rise fall} {
      foreach path_end [find_timing_paths -unconstrained -${from}_from [get_ports in] -${to}_to [get_ports out]] {
        set last [lindex [get_property $path_end points] end]
        puts "arrival $slew $from $to [get_property $last arrival]"
      }
    }
  }
}
