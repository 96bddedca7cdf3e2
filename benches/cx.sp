gopburst node capacitance at the rectifier inputs, with and without the transconductor

.param vcm=2.1

.include benches/fixture_core.sp

* loops held
vsa sample 0 0
vsab sampleb 0 {vdd}
vpr preset 0 {vdd}
vprb presetb 0 0
xcala vdda 0 xa vrefx trima sample sampleb preset presetb ib7 ib8 pwron gb_cal_loop
xcalb vdda 0 xb vrefx trimb sample sampleb preset presetb ib9 ib10 pwron gb_cal_loop

* the same rectifier side with the error amplifiers but without the transconductor
vir2 irect2 0 {vdd-0.04}
vtr2 trim2 0 0.5
xrect2 xa2 xb2 irect2 vb1 vlift 0 gb_rect_pair
xcala2 vdda 0 xa2 vrefx trim2 sample sampleb preset presetb iba ibb pwron gb_cal_loop
xcalb2 vdda 0 xb2 vrefx trim2 sample sampleb preset presetb ibc ibd pwron gb_cal_loop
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
