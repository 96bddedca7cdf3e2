* hand-made test case: 2 um2 of transistor, 4 um2 of resistor and 100 um2 of MIM
.subckt leaf a b vss
xm1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ test device
xr1 a b vss sky130_fd_pr__res_high_po w=1 l=4
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends leaf

.subckt drawn a vss
xm2 a a vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends drawn
