gopburst model block run: VOUT step as the steering pair hands D back to the dump

.param vstart=1.0 tclose=20n edge=100p

.include spice/gb_mirror.spice
.include benches/fixture_bias.sp

* mirror at its pedestal, as at the zero crossing where the window closes
xmir vdda 0 in d ib5 ib6 gb_mirror
iin in 0 0

* INTEG through its window shifter, VCCD present
vccd vccd 0 {vccd}
vkeep keep 0 0
vkeepb keepb 0 {vdd}
vin integ 0 pwl(0 {vccd} {tclose} {vccd} {tclose+edge} 0)
xlsin integ integ_h integb_h vccd vdda 0 keep keepb gb_window_shifter

* integrator with the banks of a four-period conversion and the ADC's capacitor
vrst rst 0 0
vbkon bankon 0 {vdd}
vbkoff bankoff 0 0
rpk pr 0 5k
xint d vout integ_h integb_h rst bankon bankon bankon bankon bankoff bankoff bankoff bankoff 0 pr 0 vdda gb_integrator
cadc vout 0 1p
.ic v(vout)={vstart}

.tran 10p {tclose+6n}
.save v(vout)

.control
set noaskquit
let tclose = 20e-9
let t_after = tclose + 5e-9
let count = 0
foreach level 0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5
  alterparam vstart=$level
  reset
  tran 10p 26n
  let v_close = -1
  let v_after = -1
  meas tran v_close find v(vout) at=$&tclose
  meas tran v_after find v(vout) at=$&t_after
  if v_close < -0.5 or v_after < -0.5
    echo "steer_close: VOUT not found at $level V"
    quit 1
  end
  let step = v_after - v_close
  let count = count + 1
  echo "close_level_$&count = $&v_close"
  echo "close_step_$&count = $&step"
  destroy all
end
.endc
.end
