gopburst input switch isolation, residual offset after calibration with a burst at the open pins

.include spice/gb_ota.spice
.include spice/gb_rect_pair.spice
.include spice/gb_cal_loop.spice
.include spice/gb_bias.spice

.param fburst=12e6 tper={1/fburst} vcm=2.1 edge=100p
.param twake={6*tper} tcal={12*tper} tstop={twake+tcal+4*tper}
.include benches/fixture_bias.sp

* burst of 2 Vpp differential through 200 Ohm per side, quiet on the second run
vamp amp 0 dc 0.5
bsp sp 0 v = {vcm} + v(amp)*sin(2*pi*fburst*time)
bsn sn 0 v = {vcm} - v(amp)*sin(2*pi*fburst*time)
rsp sp inp 200
rsn sn inn 200

* switch open throughout: preset in WAKE, then CAL, then the loops held
vpreset preset 0 pwl(0 {vdd} {twake} {vdd} {twake+edge} 0)
vpresetb presetb 0 pwl(0 0 {twake} 0 {twake+edge} {vdd})
vsample sample 0 pwl(0 0 {twake} 0 {twake+edge} {vdd} {twake+tcal} {vdd} {twake+tcal+edge} 0)
vsampleb sampleb 0 pwl(0 {vdd} {twake} {vdd} {twake+edge} 0 {twake+tcal} 0 {twake+tcal+edge} {vdd})
vconn conn 0 0
vconnb connb 0 {vdd}

* input switch and transconductor
xdut inp inn gp gn conn connb vdda 0 gb_input_switch
xota vdda 0 gp gn xao xbo trima trimb ib1 ib2 ib3 ib4 pwron gb_ota

* offset current into each rectifier input
vprobea xao xa 0
vprobeb xbo xb 0
xrect xa xb irect vb1 vlift 0 gb_rect_pair
vir irect 0 {vdd-0.25}

* calibration loops
xcala vdda 0 xa vrefx trima sample sampleb preset presetb ib7 ib8 pwron gb_cal_loop
xcalb vdda 0 xb vrefx trimb sample sampleb preset presetb ib9 ib10 pwron gb_cal_loop

* wire loads of the shared lines, as in gb_analog
cwvb1 vb1 0 40f
cwvl vlift 0 40f
cwvr vrefx 0 30f

* Fix the step so that both runs take the same time points, since the figure is a
* difference of a few nA between them.
.tran 0.2n {tstop} 0 0.2n
.save vprobea#branch vprobeb#branch
.control
let t_end = 22/12e6
let t_from = t_end - 1/12e6

* burst at the pins
* Preset each result to 1 A, out of reach of any residual, so a measure that
* finds nothing stops the run.
run
let burst_a = 1
let burst_b = 1
meas tran burst_a avg vprobea#branch from=$&t_from to=$&t_end
meas tran burst_b avg vprobeb#branch from=$&t_from to=$&t_end
if abs(burst_a) >= 1
  echo "switch_isolation: no residual at A with the burst"
  quit 1
end
if abs(burst_b) >= 1
  echo "switch_isolation: no residual at B with the burst"
  quit 1
end
let x = burst_a*1e6
set burst_a_ua = $&x
let x = burst_b*1e6
set burst_b_ua = $&x
echo "burst_a_ua = $burst_a_ua"
echo "burst_b_ua = $burst_b_ua"

* quiet input
alter vamp dc=0
run
let quiet_a = 1
let quiet_b = 1
meas tran quiet_a avg vprobea#branch from=$&t_from to=$&t_end
meas tran quiet_b avg vprobeb#branch from=$&t_from to=$&t_end
if abs(quiet_a) >= 1
  echo "switch_isolation: no residual at A with a quiet input"
  quit 1
end
if abs(quiet_b) >= 1
  echo "switch_isolation: no residual at B with a quiet input"
  quit 1
end
let quiet_a_ua = quiet_a*1e6
let quiet_b_ua = quiet_b*1e6
echo "quiet_a_ua = $&quiet_a_ua"
echo "quiet_b_ua = $&quiet_b_ua"

* change on each side, and the worse of the two with its sign
let change_a = $burst_a_ua - quiet_a_ua
let change_b = $burst_b_ua - quiet_b_ua
echo "change_a_ua = $&change_a"
echo "change_b_ua = $&change_b"
let feedthrough_ua = change_a
if abs(change_b) > abs(change_a)
  let feedthrough_ua = change_b
end
echo "feedthrough_ua = $&feedthrough_ua"
.endc
.end
