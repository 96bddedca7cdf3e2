gopburst residual offset of the calibration loops on the transconductor

.option method=gear
.include spice/gb_ota.spice
.include spice/gb_rect_pair.spice
.include spice/gb_bias.spice

.param fburst=12e6 tper={1/fburst} vcm=2.1 edge=100p
.param twake={6*tper} tcal={12*tper} tstop={twake+tcal+4*tper}
.include benches/fixture_bias.sp

* transconductor with its gates on the common mode, as the open input switch leaves them
vgp gp 0 {vcm}
vgn gn 0 {vcm}
xota vdda 0 gp gn xao xbo trima trimb ib1 ib2 ib3 ib4 pwron gb_ota
vprobea xao xa 0
vprobeb xbo xb 0

* rectifier pair, its output held at the mirror's input level
xrect xa xb irect vb1 vlift 0 gb_rect_pair
vir irect 0 {vdd-0.25}

* preset through WAKE, closed through CAL, then held
vpreset preset 0 pwl(0 {vdd} {twake} {vdd} {twake+edge} 0)
vpresetb presetb 0 pwl(0 0 {twake} 0 {twake+edge} {vdd})
vsample sample 0 pwl(0 0 {twake} 0 {twake+edge} {vdd} {twake+tcal} {vdd} {twake+tcal+edge} 0)
vsampleb sampleb 0 pwl(0 {vdd} {twake} {vdd} {twake+edge} 0 {twake+tcal} 0 {twake+tcal+edge} {vdd})
xcala vdda 0 xa vrefx trima sample sampleb preset presetb ib7 ib8 pwron gb_cal_loop
xcalb vdda 0 xb vrefx trimb sample sampleb preset presetb ib9 ib10 pwron gb_cal_loop

* wire loads of the shared lines, as in gb_analog
cwvb1 vb1 0 40f
cwvl vlift 0 40f
cwvr vrefx 0 30f

.tran 0.5n {tstop}
.save i(vprobea) i(vprobeb)

.control
run

* offset current into each X over the last held period
let tper = 1/12e6
let t_to = 22*tper
let t_from = t_to - tper
let offset_a = 1
let offset_b = 1
meas tran offset_a avg i(vprobea) from=$&t_from to=$&t_to
meas tran offset_b avg i(vprobeb) from=$&t_from to=$&t_to
if offset_a = 1 or offset_b = 1
  echo "cal_residual: offset not measured"
  quit 1
end
let residual_a_ua = offset_a*1e6
let residual_b_ua = offset_b*1e6
echo "residual_a_ua = $&residual_a_ua"
echo "residual_b_ua = $&residual_b_ua"

* the worse loop, with its sign
let a_worse = abs(residual_a_ua) ge abs(residual_b_ua)
let residual_ua = a_worse*residual_a_ua + (1 - a_worse)*residual_b_ua
echo "residual_ua = $&residual_ua"
.endc
.end
