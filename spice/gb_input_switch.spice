* gopburst input switch
.subckt gb_input_switch inp inn gp gn conn connb vdda vss

* common-mode tap
xrcp inp vcm vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 100 kOhm, 0.1 % of the 200 Ohm source's load
xrcn inn vcm vss sky130_fd_pr__res_high_po w=0.35 l=105 $ matched to RCP so the tap sits at the pins' own common mode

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

* wire loads
cwgp gp vss 10f
cwgn gn vss 10f
cwcm vcm vss 5f
.ends gb_input_switch
