# pin access runs once, before detailed routing, where the antenna repair needs it, so
# global routing takes its pin positions from the pin shapes
rename pin_access stock_pin_access
proc pin_access { args } {}
