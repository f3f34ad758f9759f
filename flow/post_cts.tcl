set ::clock_tree_built 1
read_sdc $::env(BIST_SDC_FILE)

# the SDC sets the port loads again, which are timed wrongly until the parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
