gopburst model block run: rectified current of the pair from an eighth of the full-scale peak to the whole

.param fburst=12e6 tper={1/fburst}
.param ipk=100u cx_ota=45f gout_ota=0.2u scale=1

.include benches/fixture_bias.sp

* opposite sine currents drawn from X, as the transconductor draws them, with its
* output capacitance and conductance at each X
* Return the conductance to VREFX, because calibration nulls the output current with X there.
iasig xa 0 sin(0 {ipk*scale} {fburst})
ibsig xb 0 sin(0 {-ipk*scale} {fburst})
cxa xa 0 {cx_ota}
cxb xb 0 {cx_ota}
rxa xa vrefx {1/gout_ota}
rxb xb vrefx {1/gout_ota}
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
set noaskquit
let tper = 1/12e6
let t_from = 3*tper
let t_to = 7*tper
let count = 0
foreach fraction 0.125 0.25 0.5 1
  alterparam scale=$fraction
  reset
  tran 20p 583.4n
  let rectified = -i(vir)
  let rectified_avg = -1
  meas tran rectified_avg avg rectified from=$&t_from to=$&t_to
  if rectified_avg < 0
    echo "rect_dead: no average of the rectified current at $fraction of the peak"
    quit 1
  end
  let count = count + 1
  echo "rect_scale_$&count = $fraction"
  echo "rectified_avg_$&count = $&rectified_avg"
  destroy all
end
.endc
.end
