# Sequencer timing intent

set period 83.333

# Burst clock
# The 12 MHz clock is recovered from the servo burst, so 1 ns of setup uncertainty covers its jitter.
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Propagate the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# Each switch control drives a level shifter whose input is 8 um2 of 5 V gate oxide, about 25 fF
# with its wire. READY and VALID leave the macro for the controller and get the same load.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.030 [all_outputs]

# Period count and mode
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports {PERIODS[*] MODE}]
set_input_delay -clock clk -min 0.0 [get_ports {PERIODS[*] MODE}]

# PERIODS and MODE are held from the START edge until START is taken, at least two CLK edges
# later, and may change only after that edge, so setup gets two periods and hold stays at the taking edge.
set_multicycle_path -setup 2 -from [get_ports {PERIODS[*] MODE}]
set_multicycle_path -hold 1 -from [get_ports {PERIODS[*] MODE}]

# Power-down and reset
# RST_N and PD clear the sequencer and gate CLK without a clock, and only their release
# is synchronised, in two stages. The zero input delay only gives the bound a clock. The bound
# keeps power-down prompt and the synchroniser's D and clear close together, and there is no hold check.
set_input_delay -clock clk 0.0 [get_ports {RST_N PD}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {RST_N PD}]
set_false_path -hold -from [get_ports {RST_N PD}]

# Start request
# START passes a two-stage synchroniser, so it is bounded like RST_N, which keeps its first
# sample within a small part of the period of the pin edge, and has no hold check.
set_input_delay -clock clk 0.0 [get_ports START]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports START]
set_false_path -hold -from [get_ports START]

# Switch controls and status
# The level shifters and switches must see every phase change within 10 ns of the CLK edge,
# so that all analog phases move together early in the period.
set_output_delay -clock clk -max [expr {$period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
