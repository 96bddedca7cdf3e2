gopburst rectifier pair accuracy, eight amplitudes over four periods
.option reltol=1e-4 method=gear
.include spice/gb_mirror_opamp.spice
.include spice/gb_mirror_res.spice
.include spice/gb_mirror.spice
.include spice/gb_integrator.spice
.include spice/gb_cal_loop.spice
.include spice/gb_bias.spice

.param fburst=12e6 tper={1/fburst} edge=100p
.param tcycle={9*tper} tstop={8*tcycle}
.include benches/fixture_bias.sp

* transconductor outputs: 100 uA of peak current per volt of peak differential input,
* with the output resistance and capacitance that the ota bench gives at tt
vamp amp 0 pwl(0 0.0625 {1*tcycle} 0.0625 {1*tcycle+1n} 0.125 {2*tcycle} 0.125 {2*tcycle+1n} 0.1875
+ {3*tcycle} 0.1875 {3*tcycle+1n} 0.25 {4*tcycle} 0.25 {4*tcycle+1n} 0.3125
+ {5*tcycle} 0.3125 {5*tcycle+1n} 0.375 {6*tcycle} 0.375 {6*tcycle+1n} 0.4375
+ {7*tcycle} 0.4375 {7*tcycle+1n} 0.5)
bia 0 xa i = 200u*v(amp)*sin(2*pi*fburst*time)
bib 0 xb i = -200u*v(amp)*sin(2*pi*fburst*time)
roa xa vrefx 3.13meg
rob xb vrefx 3.13meg
coa xa 0 42f
cob xb 0 42f

* calibration loops held at zero trim, so only their amplifier gates load X
vsa sample 0 0
vsab sampleb 0 {vdd}
vpr preset 0 {vdd}
vprb presetb 0 0
vta trima 0 0.455
vtb trimb 0 0.455
xcala vdda 0 xa vrefx trima sample sampleb preset presetb ib7 ib8 pwron gb_cal_loop
xcalb vdda 0 xb vrefx trimb sample sampleb preset presetb ib9 ib10 pwron gb_cal_loop

* rectifier pair, mirror and integrator; each cycle is reset 3, ARM 1, INTEGRATE 4, HOLD 1
xrect xa xb irect vb1 vlift 0 gb_rect_pair
xmir vdda 0 irect d ib5 ib6 gb_mirror
vrst rst 0 pulse({vdd} 0 {3*tper} {edge} {edge} {6*tper-edge} {tcycle})
vint integ 0 pulse(0 {vdd} {4*tper} {edge} {edge} {4*tper-edge} {tcycle})
vintb integb 0 pulse({vdd} 0 {4*tper} {edge} {edge} {4*tper-edge} {tcycle})
rpk pr 0 5k
xint d vout integ integb rst vdda vdda vdda vdda 0 0 0 0 0 pr 0 vdda gb_integrator
cadc vout 0 1p

.tran 0.1n {tstop}
.save v(vout)

.control
run

* change from reset for each conversion, written as amplitude and change
let tper = 1/12e6
let k = 0
echo "# amplitude_vpp vout_change_v" > rect_accuracy.txt
while k < 8
  let t_before = k*9*tper + 4*tper - 5e-9
  let t_after = k*9*tper + 8.5*tper
  meas tran v_before find v(vout) at=$&t_before
  meas tran v_after find v(vout) at=$&t_after
  let vpp = 0.25*(k + 1)
  let change = v_after - v_before
  echo "$&vpp $&change" >> rect_accuracy.txt
  unlet v_before
  unlet v_after
  let k = k + 1
end
.endc
.end
