gopburst calibration loop gain in its CAL state

.param vcm=2.1

.include benches/fixture_core.sp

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
xcala vdda 0 xbrk vrefx trima sample sampleb preset presetb ib7 ib8 pwron gb_cal_loop
xcalb vdda 0 xb vrefx trimb sample sampleb preset presetb ib9 ib10 pwron gb_cal_loop

.ac dec 50 1k 10G

.control
run
let loop = -v(xa)/v(xbrk)
let lre = real(loop)
let lim = imag(loop)
wrdata loopgain_a.dat lre lim
.endc
.end
