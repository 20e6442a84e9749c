set corner $::env(SERNAP_CORNER)
set out $::env(SERNAP_OUT)

read_db $::env(SERNAP_ODB)
read_liberty $::env(SERNAP_LIBERTY)
read_sdc $::env(SERNAP_SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed wires from this corner's rc rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SERNAP_RCX)
write_spef $::env(SERNAP_SPEF)
read_spef $::env(SERNAP_SPEF)

# constraints as the timer holds them, derates included
write_sdc -no_timestamp $out/$corner.sdc

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# power at the typical corner with every signal net toggling in one word clock period in ten
# (activity 0.1 of clk125, duty 0.5); the clocks toggle at their own rates
if { $corner eq "typical" } {
    set_power_activity -global -activity 0.1 -duty 0.5 -clock [get_clocks clk125]
    report_power -digits 6
    report_design_area
}
