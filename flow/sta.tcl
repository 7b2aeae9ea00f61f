read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# PATHS FOR THE LOG
set constraints_clean [check_setup -verbose]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "figure setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "figure hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts "figure max_slew_violations [sta::max_slew_violation_count]"
puts "figure max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure max_fanout_violations [sta::max_fanout_violation_count]"
puts "figure constraint_problems [expr {!$constraints_clean}]"
