# One corner's worst slacks on the routed layout
foreach library $::env(KHOMET_LIB) {
  read_liberty $library
}
read_db $::env(KHOMET_ODB)

# Both corners read the flow's one extraction, at the rule file's nominal RC.
read_spef $::env(KHOMET_SPEF)

set ::clock_tree_built 1
read_sdc $::env(KHOMET_SDC)

if {![check_setup -verbose]} {
  error "check_setup found unclocked or unconstrained logic"
}

# paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
