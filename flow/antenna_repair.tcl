set passes 0
while { $passes < 5 && [check_antennas] } {
  if { ![repair_antennas] } {
    break
  }
  detailed_route {*}$::all_args
  incr passes
}
