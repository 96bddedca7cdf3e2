# Sequencer synthesis to sky130_fd_sc_hd

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir $root/build/seq
file mkdir $out_dir

# Cells left out of mapping
# The lpflow cells carry extra supply pins (KAPWR, VPWRIN) that the SPICE
# writer cannot tie. Probe, delay-buffer and tie cells have no use here.
set avoid {*_lp* *lpflow* *probe* *clkdlybuf* *conb*}
set dont_use {}
foreach pattern $avoid {
    lappend dont_use -dont_use $pattern
}

# Read the cells as black boxes and the design
read_liberty -lib $liberty
puts "synth: reading $root/rtl/gb_sequencer.sv"
read_slang $root/rtl/gb_sequencer.sv --top gb_sequencer
hierarchy -check -top gb_sequencer

# Keep the phase register as written, since it drives the outputs
synth -top gb_sequencer -flatten -nofsm

# Map flip-flops, then logic
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Upsize the clock gate
# The gate drives every flip-flop with no clock tree. At the smallest size its
# edge took 0.7 ns, so it is forced to the four-times AND.
select -set clock_gate w:clock_gated %ci1 c:* %i
select -assert-count 1 @clock_gate
select -assert-count 1 @clock_gate t:sky130_fd_sc_hd__and2_* %i
foreach size {0 1 2} {
    chtype -map sky130_fd_sc_hd__and2_$size sky130_fd_sc_hd__and2_4 @clock_gate
}
select -assert-count 1 @clock_gate t:sky130_fd_sc_hd__and2_4 %i
puts "synth: clock gate is sky130_fd_sc_hd__and2_4"

# Check and write
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
tee -o $out_dir/gb_sequencer.stat stat -liberty $liberty
write_verilog -noattr $out_dir/gb_sequencer.v
write_json $out_dir/gb_sequencer.json
puts "synth: wrote $out_dir/gb_sequencer.v and gb_sequencer.json"
