# Routed sequencer at one library corner

set corner $::env(GB_CORNER)
set results $::env(GB_RESULTS)
set report $::env(GB_REPORT)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libraries {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}

# Load the routed design and one library
read_liberty $kit_lib/[dict get $libraries $corner]
read_db $results/6_final.odb
puts "time_corner: $corner with [dict get $libraries $corner]"

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(GB_SDC)
read_spef $results/6_final.spef

# Derate by 5 % each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Write the report
set handle [open $report w]
puts $handle "corner $corner"
close $handle
check_setup -verbose >> $report
report_checks -path_delay max -fields {slew cap input_pins} -digits 4 >> $report
report_checks -path_delay min -fields {slew cap input_pins} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
puts "time_corner: wrote $report"
