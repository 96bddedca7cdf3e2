gopburst model block run: rectified current of the pair at the full-scale peak

.param fburst=12e6 tper={1/fburst}
.param ipk=100u cx_ota=45f

.include benches/fixture_bias.sp

* opposite sine currents drawn from X, as the transconductor draws them, with its
* output capacitance at each X
iasig xa 0 sin(0 {ipk} {fburst})
ibsig xb 0 sin(0 {-ipk} {fburst})
cxa xa 0 {cx_ota}
cxb xb 0 {cx_ota}
xrect xa xb irect vb1 vlift 0 gb_rect_pair

* error amplifiers of the calibration loops on X, held
vsa sample 0 0
vsab sampleb 0 {vdd}
vpr preset 0 0
vprb presetb 0 {vdd}
vtr trim 0 0.5
xcala vdda 0 xa vrefx trim sample sampleb preset presetb ib7 ib8 pwron gb_cal_loop
xcalb vdda 0 xb vrefx trim sample sampleb preset presetb ib9 ib10 pwron gb_cal_loop

* rectified output read at the mirror's input level
vir irect 0 {vdd-0.25}

.tran 20p {7*tper}
.save i(vir)

.control
run
let tper = 1/12e6
let t_from = 3*tper
let t_to = 7*tper
let rectified = -i(vir)
let rectified_avg = -1
meas tran rectified_avg avg rectified from=$&t_from to=$&t_to
if rectified_avg < 0
  echo "rect_dead: no average of the rectified current"
  quit 1
end
echo "rectified_avg_a = $&rectified_avg"
.endc
.end
