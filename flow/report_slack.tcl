foreach library $::env(BIST_LIB_FILES) {
  read_liberty $library
}
read_db $::env(BIST_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BIST_RC_RULES)
write_spef $::env(BIST_SPEF)
read_spef $::env(BIST_SPEF)

# the SDC comes after the parasitics so that port budgets count from the routed tree, and the SPEF
# is read again because OpenSTA can time the SDC's port loads wrongly until it is
set ::clock_tree_built 1
read_sdc $::env(BIST_SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(BIST_SPEF)

set report [open $::env(BIST_REPORT) w]
puts $report "corner $::env(BIST_CORNER)"
puts $report "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report

report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(BIST_PATHS)
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(BIST_PATHS)
check_setup -verbose >> $::env(BIST_PATHS)
