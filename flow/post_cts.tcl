# Repair after the clock tree

set ::clock_tree_built 1
source $::env(GB_SDC_FILE)

puts "post_cts: repairing setup and hold on the built tree"
repair_timing_helper
detailed_placement
check_placement -verbose
