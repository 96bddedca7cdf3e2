gopburst calibration loop gain in its CAL state
.include spice/gb_mirror.spice

.param vcm=2.1

* supplies and bias
vdda vdda 0 {vdd}
vpw pwron 0 {vdd}
vpwb pwronb 0 0
vrefsup refsup 0 {vdd}
iref0 pref 0 10u
xmrefd pref pref refsup refsup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrefo iref pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias vdda 0 iref pwron pwronb vb1 vlift vrefx ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 gb_bias

* signal path with the input open, as in CAL
vgp gp 0 {vcm}
vgn gn 0 {vcm}
xota vdda 0 gp gn xa xb trima trimb ib1 ib2 ib3 ib4 gb_ota
xrect xa xb irect vb1 vlift 0 gb_rect_pair
xmir vdda 0 irect d ib5 ib6 gb_mirror
vdump d 0 0

* loops closed, loop A broken at its sense input
* The inductor closes the loop for the operating point and opens it for AC;
* 8 fF on xa stands in for the error amplifier's gate that now sits on xbrk.
vsa sample 0 {vdd}
vsab sampleb 0 0
vpr preset 0 0
vprb presetb 0 {vdd}
lbrk xa xbrk 1e9
cinj xbrk ninj 1
vinj ninj 0 dc 0 ac 1
cgate xa 0 8f
xcala vdda 0 xbrk vrefx trima sample sampleb preset presetb ib7 ib8 gb_cal_loop
xcalb vdda 0 xb vrefx trimb sample sampleb preset presetb ib9 ib10 gb_cal_loop

.ac dec 50 1k 10G

.control
run
let loop = -v(xa)/v(xbrk)
let lre = real(loop)
let lim = imag(loop)
wrdata loopgain_a.dat lre lim
.endc
.end
