* gopburst window shifter
.subckt gb_window_shifter in out outb vccd vdda vss keep keepb

* input inverter on the logic supply
xmpi inb in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in the level shifter
xmni inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the level shifter

* pull-downs and cross-coupled loads
xmn1 na in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ overpowers MP1 with only 1.6 V of gate drive at ss
xmn2 nb inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as MN1
xmp1 na nb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the level shifter
xmp2 nb na vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as MP1

* leakers while the logic supply is absent
xmkp na keepb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ a few uA, far below MN1
xmkn nb keep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ a few uA, far below MP2

* steering output, falls fast as the window closes
xmpo out na vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ weak pull-up, low threshold
xmno out na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong pull-down, low threshold

* Take the dump output from NOR(out, nb) rather than from nb alone, so that it
* rises only once out is low and the steering device has opened.
xmpb1 nor out vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, weak against the nMOS, so the NOR trips low on out
xmpb2 outb nb nor vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as MPB1
xmnb1 outb out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds outb low until out is well below the steering device's threshold
xmnb2 outb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outb falls on nb as before when the window opens

* wire loads
cwna na vss 2f
cwnb nb vss 2f
.ends gb_window_shifter
