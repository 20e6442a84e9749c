# two access points a pin instead of three nearly halve pin access, and detailed
# routing reuses them
rename pin_access stock_pin_access
proc pin_access { args } {
  stock_pin_access -min_access_points $::env(SERNAP_MIN_ACCESS_POINTS) {*}$args
}
