* gopburst mirror opamp
.subckt gb_mirror_opamp vdda vss inp inn out ib

* bias diode
xmb ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ unit of the nMOS ratio, 10 uA

* pMOS bias lines
xmnb vbp ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ half unit, 5 uA into the pMOS diode
xmpb vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of the pMOS ratio, 5 uA
xmnc vcp ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ half unit, 5 uA for the cascode bias
xmpc vcp vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, so its high VSG leaves about 0.55 V across the folding sources

* tail cascode bias
xmpn vcn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit, 5 uA
xmnn vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ narrow and long, so VCN leaves about 0.45 V across the tail source

* Cascode the tail. Its node follows the 0.4 V input common mode, and a plain
* source would couple that swing into IB and modulate the tail current, which
* the pair's imbalance turns into an amplitude-dependent error.
xm5 tsrc ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, 40 uA
xm5c tail vcn tsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, to keep junction capacitance off the tail node, which follows the input common mode

* input pair
xm1 fb inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, near weak inversion for the most gm from 20 uA, which the peak-mode bandwidth needs
xm2 fa inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches M1

* folding sources
xm9 fa vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ ten units, about 45 uA, above the tail so no cascode cuts off while slewing
xm10 fb vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matches M9

* cascodes
xm11 y vcp fa vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low overdrive keeps the folding sources saturated
xm12 x vcp fb vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches M11

* mirror load
xm13 y y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 25 uA at moderate overdrive, short for a high mirror pole
xm14 x y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches M13

* second stage
xm7 out x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ shortest length, for a high second-stage pole with little load on X
xm6 out vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ ten units at half length, 110 to 140 uA for the second stage's gm

* Miller compensation
xcc out cc sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 0.16 pF sets the crossover with the input gm; top plate on out
xrz x cc vss sky130_fd_pr__res_high_po w=1 l=14 $ about 5 kOhm, above 1/gm of M7, puts the zero in the left half-plane under the output pole

* Sense the bias line so that a clamped IB turns the output device off. The
* weak pull-up draws under 1 uA while the opamp runs.
xmsense pdb ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ one unit, far stronger than the pull-up
xmpull pdb ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width and the longest binned length, about 0.5 uA
xminvp en pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xminvn en pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* power-down clamps
xmclampx x pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, holds the second stage off
xmclampo out en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, pulls the output device's gate to VDDA
.ends gb_mirror_opamp
