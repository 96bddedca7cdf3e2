* gopburst bias
.subckt gb_bias vdda vss iref pwron pwronb vb1 vlift vrefx ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11

* reference input
xm0 iref nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58 $ master at 10 uA, long for matching to MNP; two fingers interleaved with MNP's
xmsw iref pwron nb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode link, opened in power-down so the pin draws nothing
xmcir iref pwron vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamps IREF to VDDA in power-down
xmcnb nb pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* pMOS master
xmnp pb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=1.16 as=0.58 pd=8.58 ps=4.58 $ copies IREF 1:1
xmpd pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA with 0.3 V of overdrive
xmcpb pb pwron vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, 2 um wide to hold a drain track in its row

* bias lines, 10 uA each into the blocks
xmp1 ib1 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit copy of MPD
xmcl1 ib1 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp2 ib2 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1
xmcl2 ib2 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp3 ib3 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1
xmcl3 ib3 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp4 ib4 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1
xmcl4 ib4 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp5 ib5 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1
xmcl5 ib5 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp6 ib6 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1
xmcl6 ib6 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp7 ib7 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1
xmcl7 ib7 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp8 ib8 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1
xmcl8 ib8 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp9 ib9 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1
xmcl9 ib9 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp10 ib10 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1
xmcl10 ib10 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmp11 ib11 pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as MP1, for the peak detector
xmcl11 ib11 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* rectifier replica at 50 times the rest current
* Lift M1R's drain by 0.5 V through RSH so that its drain-source voltage is near
* the rectifier's own; a diode-connected replica alone leaves 0.3 uA of offset from DIBL.
xmpr nd pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 30 uA, 10 uA for M1R and 20 uA for RSH
xrsh nd vb1 vss sky130_fd_pr__res_high_po w=1 l=76 $ 25 kOhm, 0.5 V of lift at 20 uA and a 75 ns charging time constant on VB1
xmsh vb1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice MNP, takes the 20 uA of RSH
xm1r nd vb1 vrefx vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2100 ps=2100 $ 50 fingers of M1, same current density
xm2r vrefx vrefx vlift vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2100 ps=2100 $ 50 fingers of M2
xcb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF holds VB1 against the kick from X
xmcb1 vb1 pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmcnd nd pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmcvr vrefx pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* Boost VB1 by 40 uA from PWRON until the detector stack, five fingers each of
* M1 and M2, draws about 0.08 uA. NDP starts from VDDA, so the detector trips
* late and VB1 overshoots by up to 0.2 V, which M1R takes back within 50 ns.
xmbst nbs pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 times MPD
xmbsw vb1 ndet nbs vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcbs nbs pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* boost detector
xmd1 ndp vb1 nds vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=210 ps=210 $ 1 uA once VB1 is final
xmd2 nds nds vlift vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=29 as=29 pd=210 ps=210
xmdp ndp ndp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdo ndet ndp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 times MDP
xmdl ndet nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 uA
xmcdp ndp pwron vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, as MCPB
xmcds nds pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmcdt ndet pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, boost armed

* lift follower, sinks the dumped half-waves
xmpf ny pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA for the follower
xm1f ny vlref vlift vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to MRF, A B B A with it, so VLIFT sits at the drop across RL
xm2f vlift ny vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=8.7 as=5.8 pd=31.74 ps=21.16 $ sinks 150 uA with 0.45 V across it
xcvl vlift vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF dominant pole of the follower loop
xmcny ny pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xmcvl vlift pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* lift reference
xmpl vlref pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA, same as MPF
xmrf vlref vlref vl0 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of M1F
xrl vl0 vss vss sky130_fd_pr__res_high_po w=1 l=68 $ 22.5 kOhm, 0.45 V at 20 uA
xmclr vlref pwronb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* dummies at the ends of the matched rows, shorted
xm1rd vrefx vrefx vrefx vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M1R's row ends
xm2rd vlift vlift vlift vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M2R's left end, and between M2R and MD2
xmd1d nds nds nds vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ MD1's end beside M1R
xnbd vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends of the nb row
xpbd vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ ends of the pb row, and its odd slot
xdod vdda vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends of the detector row
.ends gb_bias
