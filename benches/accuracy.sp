gopburst accuracy, eight amplitudes each after calibration
.option reltol=1e-4

* Solve with Sparse, since KLU took 1.7 times as long on this deck.
.option sparse
.include spice/gb_mirror.spice
.include spice/gb_analog.spice

.param fburst=12e6 tper={1/fburst} vcm=2.1 edge=100p tramp=10n
.param twake={6*tper} tcycle={15*tper} tstop={twake+8*tcycle}

.include benches/fixture_supplies.sp

* burst of 0.25 to 2 Vpp differential, one amplitude a cycle, stepped while the input is open
vamp amp 0 pwl(0 0.0625 {twake+1*tcycle} 0.0625 {twake+1*tcycle+1n} 0.125 {twake+2*tcycle} 0.125 {twake+2*tcycle+1n} 0.1875
+ {twake+3*tcycle} 0.1875 {twake+3*tcycle+1n} 0.25 {twake+4*tcycle} 0.25 {twake+4*tcycle+1n} 0.3125
+ {twake+5*tcycle} 0.3125 {twake+5*tcycle+1n} 0.375 {twake+6*tcycle} 0.375 {twake+6*tcycle+1n} 0.4375
+ {twake+7*tcycle} 0.4375 {twake+7*tcycle+1n} 0.5)
bsp sp 0 v = {vcm} + v(amp)*sin(2*pi*fburst*time)
bsn sn 0 v = {vcm} - v(amp)*sin(2*pi*fburst*time)
rsp sp inp 200
rsn sn inn 200

* controls at the logic level, edges on whole periods; each cycle is CAL 8, ARM 1, INTEGRATE 4, HOLD 2
vpwron pwron 0 pwl(0 0 20n 0 {20n+edge} {vccd})
vpreset preset 0 pwl(0 0 20n 0 {20n+edge} {vccd} {twake} {vccd} {twake+edge} 0)
vsample sample 0 pulse(0 {vccd} {twake} {edge} {edge} {8*tper-edge} {tcycle})
vreset reset 0 pulse(0 {vccd} {twake} {edge} {edge} {8*tper-edge} {tcycle})
vconn conn 0 pulse(0 {vccd} {twake+8*tper} {edge} {edge} {5*tper-edge} {tcycle})
vinteg integ 0 pulse(0 {vccd} {twake+9*tper} {edge} {edge} {4*tper-edge} {tcycle})
vb4 bank4 0 0
vb5 bank5 0 0
vb6 bank6 0 0
vb7 bank7 0 0

vpeak peak 0 0
vtrack track 0 0
xdut vdda vccd 0 inp inn iref vout pwron preset sample conn reset integ bank4 bank5 bank6 bank7 peak track gb_analog
cadc vout 0 1p

* Cap the step at 0.4 ns: with reltol at 1e-4 each point moved by 0.03 mV at
* most against 0.2 ns, and the run takes half as long.
.tran 0.4n {tstop}
.save v(vout)

.control
run

* change from reset for each conversion, written as amplitude and change
let tper = 1/12e6
let k = 0
echo "# amplitude_vpp vout_change_v" > accuracy.txt
while k < 8
  let t_before = 6*tper + k*15*tper + 9*tper - 5e-9
  let t_after = 6*tper + k*15*tper + 14*tper
  meas tran v_before find v(vout) at=$&t_before
  meas tran v_after find v(vout) at=$&t_after
  let vpp = 0.25*(k + 1)
  let change = v_after - v_before
  echo "$&vpp $&change" >> accuracy.txt
  unlet v_before
  unlet v_after
  let k = k + 1
end
.endc
.end
