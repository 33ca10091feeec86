# Sourced by snaq check after it sets liberty, netlist, top, derate, queries and report
source [file join [file dirname [info script]] design.tcl]
source $derate

# One arrival a query, at its own input slew and output load
set out [open $report w]
foreach query $queries {
  lassign $query from to edge slew load
  set_input_transition $slew [get_ports $from]
  set_load $load [get_ports $to]
  set ends [find_timing_paths -from [get_ports $from] -${edge}_to [get_ports $to] -group_path_count 1]
  if {[llength $ends] == 0} {
    puts $out "none $from $to $edge"
    continue
  }
  set points [get_property [lindex $ends 0] points]
  puts $out "arrival $from $to $edge [[lindex $points end] arrival]"
}
close $out
