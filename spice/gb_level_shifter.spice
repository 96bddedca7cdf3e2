* gopburst level shifter
.subckt gb_level_shifter in out outb vccd vdda vss keep keepb

* input inverter on the logic supply
xmpi inb in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ thick-oxide pMOS is slow at 1.6 V, so twice the nMOS
xmni inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances the pMOS at 1.8 V

* pull-downs and cross-coupled loads
xmn1 na in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ overpowers MP1 with only 1.6 V of gate drive at ss
xmn2 nb inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as MN1
xmp1 na nb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong enough that the slow rising node is not much later than the falling one
xmp2 nb na vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as MP1

* Enable the leakers (keep high, keepb low) while the logic supply is absent:
* they pull na up and nb down once both inputs are off, so the output falls to 0.
xmkp na keepb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ a few uA, far below MN1
xmkn nb keep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ a few uA, far below MP2

* Skew the out driver to a low threshold: na falls fast and rises late, and the
* skew brings the rise and fall delays of out within 0.1 ns of each other.
xmpo out na vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ weak pull-up, low threshold
xmno out na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong pull-down, low threshold
xmpob outb nb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nb lags by the input inverter, so this one is not skewed
xmnob outb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pMOS

* wire loads
cwna na vss 2f
cwnb nb vss 2f
.ends gb_level_shifter
