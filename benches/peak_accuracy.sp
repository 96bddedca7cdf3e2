gopburst peak-mode accuracy, eight amplitudes at one period and at two
.option reltol=1e-4
.option sparse
.include spice/gb_mirror.spice
.include spice/gb_analog.spice

.param fburst=12e6 tper={1/fburst} vcm=2.1 edge=100p tramp=10n
.param twake={6*tper} tfirst={twake+8*tper} tcycle={9*tper} tstop={tfirst+16*tcycle}

.include benches/fixture_supplies.sp

* burst of 0.25 to 2 Vpp, one amplitude a cycle, stepped in CAL while the input is open
.param a1={0.0625} a2={0.125} a3={0.1875} a4={0.25} a5={0.3125} a6={0.375} a7={0.4375} a8={0.5}
vamp amp 0 pwl(0 {a1}
+ {tfirst+1*tcycle} {a1} {tfirst+1*tcycle+1n} {a2} {tfirst+2*tcycle} {a2} {tfirst+2*tcycle+1n} {a3}
+ {tfirst+3*tcycle} {a3} {tfirst+3*tcycle+1n} {a4} {tfirst+4*tcycle} {a4} {tfirst+4*tcycle+1n} {a5}
+ {tfirst+5*tcycle} {a5} {tfirst+5*tcycle+1n} {a6} {tfirst+6*tcycle} {a6} {tfirst+6*tcycle+1n} {a7}
+ {tfirst+7*tcycle} {a7} {tfirst+7*tcycle+1n} {a8} {tfirst+8*tcycle} {a8} {tfirst+8*tcycle+1n} {a1}
+ {tfirst+9*tcycle} {a1} {tfirst+9*tcycle+1n} {a2} {tfirst+10*tcycle} {a2} {tfirst+10*tcycle+1n} {a3}
+ {tfirst+11*tcycle} {a3} {tfirst+11*tcycle+1n} {a4} {tfirst+12*tcycle} {a4} {tfirst+12*tcycle+1n} {a5}
+ {tfirst+13*tcycle} {a5} {tfirst+13*tcycle+1n} {a6} {tfirst+14*tcycle} {a6} {tfirst+14*tcycle+1n} {a7}
+ {tfirst+15*tcycle} {a7} {tfirst+15*tcycle+1n} {a8})
bsp sp 0 v = {vcm} + v(amp)*sin(2*pi*fburst*time)
bsn sn 0 v = {vcm} - v(amp)*sin(2*pi*fburst*time)
rsp sp inp 200
rsn sn inn 200

* controls at the logic level, edges on whole periods
* Each cycle is CAL 4, ARM 1, the window and HOLD; the first CAL runs 12 periods from the wake.
vpwron pwron 0 pwl(0 0 20n 0 {20n+edge} {vccd})
vpreset preset 0 pwl(0 0 20n 0 {20n+edge} {vccd} {twake} {vccd} {twake+edge} 0)
vcal0 cal0 0 pwl(0 0 {twake} 0 {twake+edge} {vccd} {tfirst} {vccd} {tfirst+edge} 0)
vcal cal 0 pulse(0 {vccd} {tfirst} {edge} {edge} {4*tper-edge} {tcycle})
bsample sample 0 v = max(v(cal0), v(cal))
breset reset 0 v = max(v(cal0), v(cal))
vpeak peak 0 pulse(0 {vccd} {tfirst+4*tper} {edge} {edge} {5*tper-edge} {tcycle})
vconn1 conn1 0 pulse(0 {vccd} {tfirst+4*tper} {edge} {edge} {2*tper-edge} {tcycle} 8)
vconn2 conn2 0 pulse(0 {vccd} {tfirst+8*tcycle+4*tper} {edge} {edge} {3*tper-edge} {tcycle} 8)
bconn conn 0 v = max(v(conn1), v(conn2))
vtrack1 track1 0 pulse(0 {vccd} {tfirst+5*tper} {edge} {edge} {1*tper-edge} {tcycle} 8)
vtrack2 track2 0 pulse(0 {vccd} {tfirst+8*tcycle+5*tper} {edge} {edge} {2*tper-edge} {tcycle} 8)
btrack track 0 v = max(v(track1), v(track2))
vinteg integ 0 0
vb4 bank4 0 0
vb5 bank5 0 0
vb6 bank6 0 0
vb7 bank7 0 0

xdut vdda vccd 0 inp inn iref vout pwron preset sample conn reset integ bank4 bank5 bank6 bank7 peak track gb_analog
cadc vout 0 1p

.tran 0.2n {tstop}
.save v(vout) v(xdut.pr) v(track)

.control
run

* change from the reset level, 5 ns before ARM, for each conversion, read one
* period after the window closes
let tper = 1/12e6
let k = 0
echo "# amplitude_vpp vout_change_v" > peak_accuracy_1.txt
echo "# amplitude_vpp vout_change_v" > peak_accuracy_2.txt
while k < 16
  let periods = 1 + floor(k/8)
  let t_open = 14*tper + k*9*tper + 5*tper
  let t_before = t_open - tper - 5e-9
  let t_after = t_open + (periods + 1)*tper - 1e-9
  meas tran v_before find v(vout) at=$&t_before
  meas tran v_after find v(vout) at=$&t_after
  let vpp = 0.25*(k - 8*floor(k/8) + 1)
  let change = v_after - v_before
  if periods = 1
    echo "$&vpp $&change" >> peak_accuracy_1.txt
  else
    echo "$&vpp $&change" >> peak_accuracy_2.txt
  end
  if k = 7
    echo "peak_fullscale_v = $&change"
  end
  unlet v_before
  unlet v_after
  let k = k + 1
end

* record for the datasheet plot
let vout_out = v(vout)
let pr_out = v(xdut.pr)
let track_out = v(track)
linearize vout_out pr_out track_out
wrdata peak_accuracy_wave.dat vout_out pr_out track_out
.endc
.end
