* gopburst integrator
.subckt gb_integrator d vout integ integb rst bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 vss pr peak peakb

* steering to VOUT, the dump and the peak detector
xmsi d integ vout vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 150 Ohm at 2 V of drive, VOUT stays below 1.3 V
xmsd d integb ds vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same size as MSI so D moves little at the hand-over
xmsdp ds peakb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice MSD, so the dump path has 1.5 times its old resistance, and on the VSS side to keep it off D
xmsp d peak pr vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as MSI, so D sees the same switch in peak mode as in integrate mode

* reset
xmrst vout rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ with every bank and the ADC on, 1.2 V falls under 0.5 mV in 26 ns, a third of the one IDLE period

* banks of 6.1 pF, four 1.52 pF units each, top plates on vout
xc0a vout b0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ 762 um2 unit, 4 units give 6.1 pF
xc0b vout b0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc0c vout b0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc0d vout b0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xmb0 b0 bank0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ bottom-plate switch, Ron times C under 0.5 ns; drawn as four 10 um fingers, since 2.5 um fingers at 0.5 um leak 3.6 times more at 85 C from a deselected bank's floating plate, which drains VOUT in hold
xc1a vout b1 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc1b vout b1 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc1c vout b1 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc1d vout b1 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xmb1 b1 bank1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as MB0
xc2a vout b2 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc2b vout b2 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc2c vout b2 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc2d vout b2 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xmb2 b2 bank2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as MB0
xc3a vout b3 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc3b vout b3 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc3c vout b3 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc3d vout b3 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xmb3 b3 bank3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as MB0
xc4a vout b4 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc4b vout b4 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc4c vout b4 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc4d vout b4 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xmb4 b4 bank4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as MB0
xc5a vout b5 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc5b vout b5 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc5c vout b5 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc5d vout b5 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xmb5 b5 bank5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as MB0
xc6a vout b6 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc6b vout b6 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc6c vout b6 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc6d vout b6 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xmb6 b6 bank6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as MB0
xc7a vout b7 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc7b vout b7 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc7c vout b7 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xc7d vout b7 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 $ unit
xmb7 b7 bank7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as MB0
.ends gb_integrator
