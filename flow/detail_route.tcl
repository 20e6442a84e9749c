# detailed routing reused the access points of global routing, and a diode added here has
# none, so pin access runs once before the first repair and then gives every new diode its
# access points as it is placed, which lets each pass keep -no_pin_access
if { [check_antennas] } {
  pin_access -min_access_points $::env(SERNAP_MIN_ACCESS_POINTS)

  set passes 0
  while { $passes < 5 && [check_antennas] } {
    if { ![repair_antennas] } {
      break
    }
    detailed_route {*}$::all_args
    incr passes
  }
}
