# liberty_file, netlist_file, design, slews, loads and ties come from the caller
read_liberty $liberty_file
read_verilog $netlist_file
link_design $design

foreach {net load} $loads {
  set_load $load [get_nets $net]
}
foreach {port value} $ties {
  set_case_analysis $value [get_ports $port]
}

# OpenSTA 3.1 still takes the slew of an arc that case analysis disables (one from a tied pin,
# a group whose when the ties make false, or the group without when beside a true one) into
# the output's slew, so every such arc is disabled outright.
foreach instance [get_cells *] {
  foreach edge [join [get_timing_edges -of_objects $instance]] {
    if {[$edge is_disabled_constant]} {
      set_disable_timing $edge
    }
  }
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
