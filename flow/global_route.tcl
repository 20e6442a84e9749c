# antenna repair at global routing keeps a 20 % margin on every ratio and uses diodes only,
# because detailed routing may leave a jumper's layer, and a net over the limit after
# detailed routing costs another pin access and routing pass
rename repair_antennas stock_repair_antennas
proc repair_antennas { args } {
  stock_repair_antennas -ratio_margin 20 -diode_only {*}$args
}

# two access points a pin instead of three nearly halve pin access
rename pin_access stock_pin_access
proc pin_access { args } {
  stock_pin_access -min_access_points 2 {*}$args
}
