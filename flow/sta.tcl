# Final timing of the routed dunsar_digital at one corner (one Liberty loaded, as sign-off reads it).
# Environment: DUNSAR_ODB (6_final.odb), DUNSAR_SPEF (6_final.spef, OpenRCX), DUNSAR_LIB, DUNSAR_SDC,
# DUNSAR_CORNER (a name for the report).
read_db $::env(DUNSAR_ODB)
read_liberty $::env(DUNSAR_LIB)
# the parasitics first, so that the SDC's clock-arrival measure sees the routed tree; read again
# after the SDC, since a load set after the SPEF is timed wrongly until it is read again
read_spef $::env(DUNSAR_SPEF)
set ::clock_tree_built 1
source $::env(DUNSAR_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DUNSAR_SPEF)

puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts [format "corner %s worst_setup_ns = %.4f" $::env(DUNSAR_CORNER) [sta::time_sta_ui $setup]]
puts [format "corner %s worst_hold_ns = %.4f" $::env(DUNSAR_CORNER) [sta::time_sta_ui $hold]]
puts [format "corner %s slew_violations = %d" $::env(DUNSAR_CORNER) [sta::max_slew_violation_count]]
puts [format "corner %s cap_violations = %d" $::env(DUNSAR_CORNER) [sta::max_capacitance_violation_count]]
exit
