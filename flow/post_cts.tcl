# port delays from the built tree, then the timing repair that the stock step skips
set ::clock_tree_built 1
source [file join [file dirname [info script]] constraint.sdc]

repair_timing_helper
detailed_placement
check_placement -verbose
