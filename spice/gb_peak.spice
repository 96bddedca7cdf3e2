* gopburst peak detector
.subckt gb_peak vdda vss pr vout peak peakb track trackb ib pwron

* peak resistor
xrpk pr vss vss sky130_fd_pr__res_high_po w=1 l=25 $ 8.5 kOhm, 105 uA of crest plus the 10.6 uA pedestal give about 1 V

* Keep the bias lines up while the macro is powered, and switch the branches
* with PEAK from ARM on: the tail's gate line is about 1 pF and would take
* over 100 ns to settle from 10 uA, and a switched tail kicks VOUT.
xmb ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA line
xmnp pb ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 into the pMOS diode
xmpb pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the pMOS ratio, 10 uA
xmcpb pb pwron vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, so no pMOS source leaks in power-down

* input pair, PR against VOUT
xmt ts pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=192 l=1 nf=8 ad=55.7 as=55.7 pd=389 ps=389 $ 24 units, 240 uA, low overdrive for headroom above a 1.2 V input at ss
xmst tail peakb ts vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail switch, about 0.1 V at 240 uA
xm1 n1 pr tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, gm near 1 mS at 120 uA
xm2 n2 vout tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches M1, takes more current as PR rises above VOUT

* loads
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode of M1's current
xmn2 n2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode of M2's current
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies M2's current onto NN
xmsn3 nn track n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ opens outside the window, where M2 takes the whole tail in ARM

* Return M1's current to NN, so that NN carries the pair's difference and
* the tail current's drift with the input level cancels.
xmn4 p1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies M1's current
xmp1d p1 p1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ diode, five times MPB, wide so that it carries the whole 240 uA tail at a modest overdrive
xmp1c nn p1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ returns M1's current to NN

* Offset the output by 20 uA, so that the one-way device carries nothing
* with PR and VOUT equal. The offset is the same for every crest and drops
* out of the line fit.
xmib is pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 units, 20 uA
xmsib nn peakb is vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch

* one-way device
xmpd nn nn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode of the output mirror
xmpo vout nn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=29 as=29 pd=210 ps=210 $ ten times MPD, 1.2 mA at full slew into about 7.8 pF
xmcnn nn track vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the one-way device off outside the window

* Clamp NN a little below MPD's threshold while VOUT is above PR, so the
* next crest finds the output mirror near conduction and not at VDDA.
xmr1 s1 s1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=29 as=29 pd=210 ps=210 $ ten times MPD at 2 uA
xmr2 vc vc s1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets MPC's gate
xmns vc ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=2 ad=0.23 as=0.23 pd=2.38 ps=2.38 $ a fifth of MB, 2 uA down the replica stack
xmpc nn vc pc vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, so it clamps NN well above MPR1's level and MPD leaks little at 85 C
xmspc pc track vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ opens the clamp outside the window
.ends gb_peak
