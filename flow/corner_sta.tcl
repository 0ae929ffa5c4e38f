# ==============================================================================
# corner_sta.tcl  routed timing at one Liberty corner
# ==============================================================================

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

set ::clock_tree_built 1
read_sdc $::env(SELF_TEST_SDC)
read_spef $::env(FINAL_SPEF)

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts "corner = $::env(CORNER_NAME)"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
