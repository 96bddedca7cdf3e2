gopburst integrator accuracy, eight amplitudes at four and at eight periods
.option reltol=1e-4 method=gear
.include spice/gb_integrator.spice

.param fburst=12e6 tper={1/fburst} edge=100p
.param nper=4 bsel=0 pedestal=10.6u
.param tcycle={(nper+5)*tper}

* peak current in uA, 12.5 to 100 in eight steps, changed during each reset
vamp amp 0 pwl(0 12.5 {1*tcycle} 12.5 {1*tcycle+1n} 25 {2*tcycle} 25 {2*tcycle+1n} 37.5
+ {3*tcycle} 37.5 {3*tcycle+1n} 50 {4*tcycle} 50 {4*tcycle+1n} 62.5
+ {5*tcycle} 62.5 {5*tcycle+1n} 75 {6*tcycle} 75 {6*tcycle+1n} 87.5
+ {7*tcycle} 87.5 {7*tcycle+1n} 100)

* mirror output, an ideal full-wave current on the standing pedestal
bd 0 d i = {pedestal} + 1e-6*v(amp)*abs(sin(2*pi*fburst*time))

* Each cycle is reset 3, ARM 1, INTEGRATE nper and HOLD 1 periods, and the
* banks above the count open from ARM to the end of HOLD, as in the macro.
vrst rst 0 pulse({vdd} 0 {3*tper} {edge} {edge} {(nper+2)*tper-edge} {tcycle})
vint integ 0 pulse(0 {vdd} {4*tper} {edge} {edge} {nper*tper-edge} {tcycle})
vintb integb 0 pulse({vdd} 0 {4*tper} {edge} {edge} {nper*tper-edge} {tcycle})
vlower lower_banks 0 {vdd}
vupper upper_banks 0 pulse({vdd} {bsel*vdd} {3*tper} {edge} {edge} {(nper+2)*tper-edge} {tcycle})

* peak mode off, PR to VSS through the peak detector's load
vdda vdda 0 {vdd}
rpk pr 0 5k
xint d vout integ integb rst lower_banks lower_banks lower_banks lower_banks upper_banks upper_banks upper_banks upper_banks 0 pr 0 vdda gb_integrator
cadc vout 0 1p

.save v(vout)

.control
let tper = 1/12e6
let run = 0
while run < 2

  * set up four periods on banks 0 to 3, then eight periods on every bank
  if run = 0
    let periods = 4
    set table = integ_accuracy_4.txt
  else
    let periods = 8
    set table = integ_accuracy_8.txt
    alterparam nper = 8
    alterparam bsel = 1
    reset
  end
  let tcycle = (periods + 5)*tper
  let tstop = 8*tcycle
  tran 0.1n $&tstop

  * write VOUT's change over each window against the amplitude
  echo "# amplitude_vpp vout_change_v" > $table
  let k = 0
  while k < 8
    let t_before = k*tcycle + 4*tper - 5e-9
    let t_after = k*tcycle + (4.5 + periods)*tper
    let v_before = -1e3
    let v_after = -1e3
    meas tran v_before find v(vout) at=$&t_before
    meas tran v_after find v(vout) at=$&t_after
    let vpp = 0.25*(k + 1)
    if v_before < -100 or v_after < -100
      echo "measure failed at $&vpp Vpp" >> $table
    else
      let change = v_after - v_before
      echo "$&vpp $&change" >> $table
    end
    let k = k + 1
  end
  let run = run + 1
end
.endc
.end
