# Timing repair after the clock tree

# The constraints are read again so that the port delays count from the built tree's mean arrival.
set ::clock_tree_built 1
source $::env(GERSPAN_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the repair failed: $message"
}
check_placement -verbose
