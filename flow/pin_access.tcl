# two access points a pin instead of three nearly halve pin access, and the access stays
# live through the session, so every diode of the antenna repair gets its access points as
# it is placed and each routing pass keeps -no_pin_access
pin_access -min_access_points 2
