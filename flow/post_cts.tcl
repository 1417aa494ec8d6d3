# The stock CTS repair runs on ideal clocks, so it is skipped and done here on the built tree.
set ::clock_tree_built 1
source [file join [file dirname [info script]] constraint.sdc]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
