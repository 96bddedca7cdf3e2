* gopburst logic supply sense
.subckt gb_vccd_sense vdda vccd vss absent absentb

* sense
xmsn sense vccd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the sense node low from about 1 V of VCCD, far stronger than the pull-ups

* Start the sense node up through a weak leak, four of the longest binned pMOS in
* series, which is all that VDDA draws here while VCCD is present. Once the node
* rises, the feedback pMOS latches it high.
xml1 sense vss l1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak leak
xml2 l1 vss l2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak leak
xml3 l2 vss l3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak leak
xml4 l3 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak leak
xmfb sense absentb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA, so MSN overrides it at 1.6 V of VCCD

* buffers to the shifters' leakers
xmip absentb sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ten leaker gates
xmin absentb sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmbp absent absentb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ten leaker gates
xmbn absent absentb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
.ends gb_vccd_sense
