gopburst bias alone, start-up from every node at zero
.include spice/gb_rect_pair.spice

.param tpwron=50n edge=1n tstop=3u

* supplies: the bias alone on vdda, the loads' wells and the reference on their own
vdda vdda 0 {vdd}
vload vload 0 {vdd}
vccd vccd 0 {vccd}

* IREF, 10 uA sourced from VDDA
iref0 vload irefs 10u
viref irefs iref 0

* Time the start on the logic-level PWRON, and drive the bias at the analog level. With the
* real power-down shifter here each line current creeps by several per cent for about 2 us at
* ss; the creep grows with the line clamps' gate area and goes with ideal drive. The macro's
* startup bench keeps the shifter.
vpw pwron 0 pwl(0 0 {tpwron} 0 {tpwron+edge} {vccd})
vpwh pwron_h 0 pwl(0 0 {tpwron} 0 {tpwron+edge} {vdd})
vpwbh pwronb_h 0 pwl(0 {vdd} {tpwron} {vdd} {tpwron+edge} 0)

xdut vdda 0 iref pwron_h pwronb_h vb1 vlift vrefx ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 gb_bias

* line currents, each sensed on its way into its block
vs1 ib1 l1 0
vs2 ib2 l2 0
vs3 ib3 l3 0
vs4 ib4 l4 0
vs5 ib5 l5 0
vs6 ib6 l6 0
vs7 ib7 l7 0
vs8 ib8 l8 0
vs9 ib9 l9 0
vs10 ib10 l10 0
vs11 ib11 l11 0

* transconductor: a diode and the gates of its tails, sinks and cascodes on each line
xd1 l1 l1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xg1 0 l1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=396 l=1.5 ad=114.84 as=114.84 pd=792.58 ps=792.58
xd2 l2 l2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xg2 0 l2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=405 l=1.5 ad=117.45 as=117.45 pd=810.58 ps=810.58
xd3 l3 l3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xg3 0 l3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=407 l=1.5 ad=118.03 as=118.03 pd=814.58 ps=814.58
xd4 l4 l4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xg4 0 l4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=768 l=1 ad=222.72 as=222.72 pd=1536.58 ps=1536.58

* mirror opamp and standing current
xd5 l5 l5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xg5 0 l5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xg5p vload l5 vload vload sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd6 l6 l6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xg6 0 l6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* calibration loops: the error amplifier's pair and loads on the tail line, a diode and the trim mirror on the other
xmaa daa xa l7 vload sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmba eoa vrefx l7 vload sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlaa daa daa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlba eoa daa 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd8 l8 l8 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg8 0 l8 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmab dab xb l9 vload sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbb eob vrefx l9 vload sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlab dab dab 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlbb eob dab 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd10 l10 l10 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg10 0 l10 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* peak detector
xd11 l11 l11 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg11 0 l11 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=2 ad=1.39 as=1.39 pd=9.58 ps=9.58

* rectifier pair on VB1 and VLIFT, X loaded by the transconductor's output, IRECT at the mirror's input level
xrect xa xb irect vb1 vlift 0 gb_rect_pair
vir irect 0 {vdd-0.25}
cxa xa 0 35f
cxb xb 0 35f

* wire loads of the shared lines, as in gb_analog
cwvb1 vb1 0 40f
cwvl vlift 0 40f
cwvr vrefx 0 30f

.tran 0.5n {tstop} uic
.save v(pwron) i(vdda) i(viref) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vs11) v(vb1) v(vrefx) v(vlift) v(xdut.nd) v(xdut.vl0)

.control
run

* branch currents and the three reference lines, from PWRON rising
let enable = v(pwron)
let supply = -i(vdda)
let iref = i(viref)
let rsh = v(xdut.nd) - v(vb1)
let rl = v(xdut.vl0)
linearize enable supply iref rsh rl i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vs11) v(vb1) v(vrefx) v(vlift)
wrdata bias_alone_startup.dat enable supply iref rsh rl i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vs11) v(vb1) v(vrefx) v(vlift)
.endc
.end
