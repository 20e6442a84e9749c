# detailed routing reuses the access points of global routing, and a diode added here
# has none, so every further pass computes pin access again
set arguments [lsearch -all -inline -not -exact $::all_args -no_pin_access]
set passes 0
while { $passes < 5 && [check_antennas] } {
  if { ![repair_antennas -ratio_margin 20] } {
    break
  }
  detailed_route {*}$arguments
  incr passes
}
