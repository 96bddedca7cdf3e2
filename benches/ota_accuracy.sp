gopburst transconductor accuracy, eight amplitudes each after calibration

* gear: trapezoidal integration rings from step to step on the output currents
.option reltol=1e-4 method=gear
.include spice/gb_input_switch.spice
.include spice/gb_rect_pair.spice
.include spice/gb_cal_loop.spice
.include spice/gb_bias.spice

.param fburst=12e6 tper={1/fburst} vcm=2.1 edge=100p
.param twake={6*tper} tcycle={15*tper} tstop={twake+8*tcycle}
.param cint=24.4p
.include benches/fixture_bias.sp

* burst of 0.25 to 2 Vpp differential, one amplitude a cycle, stepped while the input is open
vamp amp 0 pwl(0 0.0625 {twake+1*tcycle} 0.0625 {twake+1*tcycle+1n} 0.125 {twake+2*tcycle} 0.125 {twake+2*tcycle+1n} 0.1875
+ {twake+3*tcycle} 0.1875 {twake+3*tcycle+1n} 0.25 {twake+4*tcycle} 0.25 {twake+4*tcycle+1n} 0.3125
+ {twake+5*tcycle} 0.3125 {twake+5*tcycle+1n} 0.375 {twake+6*tcycle} 0.375 {twake+6*tcycle+1n} 0.4375
+ {twake+7*tcycle} 0.4375 {twake+7*tcycle+1n} 0.5)
bsp sp 0 v = {vcm} + v(amp)*sin(2*pi*fburst*time)
bsn sn 0 v = {vcm} - v(amp)*sin(2*pi*fburst*time)
rsp sp inp 200
rsn sn inn 200

* switch controls at the analog level, as the level shifters give them: preset in WAKE,
* then each cycle CAL 8 (sample), ARM 1 and INTEGRATE 4 (conn), HOLD 2
vpreset preset 0 pwl(0 {vdd} {twake} {vdd} {twake+edge} 0)
vpresetb presetb 0 pwl(0 0 {twake} 0 {twake+edge} {vdd})
vsample sample 0 pulse(0 {vdd} {twake} {edge} {edge} {8*tper-edge} {tcycle})
vsampleb sampleb 0 pulse({vdd} 0 {twake} {edge} {edge} {8*tper-edge} {tcycle})
vconn conn 0 pulse(0 {vdd} {twake+8*tper} {edge} {edge} {5*tper-edge} {tcycle})
vconnb connb 0 pulse({vdd} 0 {twake+8*tper} {edge} {edge} {5*tper-edge} {tcycle})

* input switch and transconductor
xsw inp inn gp gn conn connb vdda 0 gb_input_switch
xdut vdda 0 gp gn xa xb trima trimb ib1 ib2 ib3 ib4 pwron gb_ota

* rectifier pair, its output held at the mirror's input level
xrect xa xb irect vb1 vlift 0 gb_rect_pair
vir irect 0 {vdd-0.25}

* calibration loops, closed in CAL and held from ARM on
xcala vdda 0 xa vrefx trima sample sampleb preset presetb ib7 ib8 pwron gb_cal_loop
xcalb vdda 0 xb vrefx trimb sample sampleb preset presetb ib9 ib10 pwron gb_cal_loop

* wire loads of the shared lines, as in gb_analog
cwvb1 vb1 0 40f
cwvl vlift 0 40f
cwvr vrefx 0 30f

* Cap the step at 0.2 ns: against 0.1 ns the accuracy moved by 0.0014 % and
* the run takes less than half as long.
.tran 0.2n {tstop}
.save i(vir) v(xa) v(xb)

.control
run

* rectified charge in each window, on an ideal integrator of CINT (four banks)
let tper = 1/12e6
let cint = 24.4e-12
let rectified = -i(vir)
let k = 0
echo "# amplitude_vpp integrated_change_v" > ota_accuracy.txt
while k < 8
  let t_from = 6*tper + k*15*tper + 9*tper
  let t_to = t_from + 4*tper
  let charge = -1
  meas tran charge integ rectified from=$&t_from to=$&t_to
  if charge <= 0
    echo "ota_accuracy: no rectified charge in window $&k"
    quit 1
  end
  let vpp = 0.25*(k + 1)
  let change = charge/cint
  echo "$&vpp $&change" >> ota_accuracy.txt
  let x = 1e6*charge/(4*tper)
  echo "mean_rectified_ua_$&k = $&x"
  unlet charge
  * rest current in the last CAL period, input open and loops closed: the calibrated level
  let t_cal = t_from - 2*tper
  let t_cal_end = t_cal + tper
  let rest = -1
  meas tran rest avg rectified from=$&t_cal to=$&t_cal_end
  let x = 1e6*rest
  echo "rest_rectified_ua_$&k = $&x"
  unlet rest
  let k = k + 1
end

* swing of XA in the last window, at 2 Vpp
let t_from = 6*tper + 7*15*tper + 9*tper
let t_to = t_from + 4*tper
meas tran xa_max max v(xa) from=$&t_from to=$&t_to
meas tran xa_min min v(xa) from=$&t_from to=$&t_to
echo "xa_max_2vpp_v = $&xa_max"
echo "xa_min_2vpp_v = $&xa_min"
.endc
.end
