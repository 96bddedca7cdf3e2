* gopburst input switch
.subckt gb_input_switch inp inn gp gn conn connb vdda vss

* common-mode tap
* Draw each side as eight equal units in one row, P N N P N P P N twice, so both
* share one centroid and each is the mirror image of the other.
xrcp1 inp rcp1 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ eighth of 100 kOhm, 0.1 % of the 200 Ohm source's load
xrcp2 rcp1 rcp2 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcp3 rcp2 rcp3 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcp4 rcp3 rcp4 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcp5 rcp4 rcp5 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcp6 rcp5 rcp6 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcp7 rcp6 rcp7 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcp8 rcp7 vcm vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcn1 inn rcn1 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ matched to RCP so the tap sits at the pins' own common mode
xrcn2 rcn1 rcn2 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcn3 rcn2 rcn3 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcn4 rcn3 rcn4 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcn5 rcn4 rcn5 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcn6 rcn5 rcn6 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcn7 rcn6 rcn7 vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit
xrcn8 rcn7 vcm vss sky130_fd_pr__res_high_po w=0.35 l=13.125 $ same unit

* series gates
xmsnp inp conn gp vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries the low half of the 1.6 to 2.6 V swing
xmspp inp connb gp vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ carries the top, where the nMOS is nearly off at 3.0 V
xmsnn inn conn gn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as MSNP
xmspn inn connb gn vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as MSPP

* shorting gates onto the tap
xmtnp gp connb vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only charges the gate capacitance, 100 kOhm behind it
xmtpp gp conn vcm vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pMOS half, gates sit at 2.1 V
xmtnn gn connb vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as MTNP
xmtpn gn conn vcm vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MTPP
.ends gb_input_switch
