* gopburst logic supply sense
.subckt gb_vccd_sense vdda vccd vss absent absentb

* sense
xmsn absent vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fully on from about 1 V of VCCD, far stronger than the load
xmsp absent vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width and the longest binned length, well under 1 uA

* inverter
xmip absentb absent vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmin absentb absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
.ends gb_vccd_sense
