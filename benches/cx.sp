gopburst node capacitance at the rectifier inputs, with and without the transconductor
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

* everything that loads X, at rest with the loops held
vgp gp 0 {vcm}
vgn gn 0 {vcm}
xota vdda 0 gp gn xa xb trima trimb ib1 ib2 ib3 ib4 gb_ota
xrect xa xb irect vb1 vlift 0 gb_rect_pair
xmir vdda 0 irect d ib5 ib6 gb_mirror
vdump d 0 0
vsa sample 0 0
vsab sampleb 0 {vdd}
vpr preset 0 {vdd}
vprb presetb 0 0
xcala vdda 0 xa vrefx trima sample sampleb preset presetb ib7 ib8 gb_cal_loop
xcalb vdda 0 xb vrefx trimb sample sampleb preset presetb ib9 ib10 gb_cal_loop

* the same rectifier side with the error amplifiers but without the transconductor
vir2 irect2 0 {vdd-0.04}
vtr2 trim2 0 0.5
xrect2 xa2 xb2 irect2 vb1 vlift 0 gb_rect_pair
xcala2 vdda 0 xa2 vrefx trim2 sample sampleb preset presetb iba ibb gb_cal_loop
xcalb2 vdda 0 xb2 vrefx trim2 sample sampleb preset presetb ibc ibd gb_cal_loop
iba vdda iba 10u
ibb vdda ibb 10u
ibc vdda ibc 10u
ibd vdda ibd 10u

* opposite AC currents into the two inputs, as the transconductor drives them
iacp 0 xa dc 0 ac 1
iacn 0 xb dc 0 ac -1
iacp2 0 xa2 dc 0 ac 1
iacn2 0 xb2 dc 0 ac -1

.ac lin 1 50meg 50meg

.control
run

* admittance at 50 MHz; its imaginary part over omega is the node capacitance
let total = 1/v(xa)
let rectifier = 1/v(xa2)
let cx_total_ff = imag(total)/(2*pi*50e6)*1e15
let cx_rectifier_ff = imag(rectifier)/(2*pi*50e6)*1e15
let gx_us = real(total)*1e6
echo "cx_total_ff = $&cx_total_ff"
echo "cx_rectifier_ff = $&cx_rectifier_ff"
echo "gx_us = $&gx_us"
.endc
.end
