gopburst power-down current after a first power-up and after a conversion in each mode
.param fburst=12e6 apk=0.5 vcm=2.1 tramp=10n trstn=50n
.param trelease=1 tstart=1 tclkstop=1 tstop=2u
.include benches/fixture_macro.sp

.tran 1n {tstop}
.save v(vccd) v(valid) i(vdda) i(vccd)

.control
* Every case averages the current into VDDA (which also feeds IREF) and VCCD
* from 1 to 2 us after PD is asserted. Its measures are cleared after use,
* because a measure that misses in a later run would keep the earlier value.
echo "# case current_ua" > powerdown.txt

* first power-up, PD high from the start
echo "first power-up, CLK running"
run
meas tran u_logic find v(vccd) at=100e-9
set logic = $&u_logic
meas tran i_vdda avg i(vdda) from=1e-6 to=2e-6
meas tran i_vccd avg i(vccd) from=1e-6 to=2e-6
let current_ua = -(i_vdda + i_vccd)*1e6
echo "first_running $&current_ua" >> powerdown.txt
unlet i_vdda i_vccd current_ua

echo "first power-up, CLK stopped"
alterparam tclkstop=0
reset
run
meas tran i_vdda avg i(vdda) from=1e-6 to=2e-6
meas tran i_vccd avg i(vccd) from=1e-6 to=2e-6
let current_ua = -(i_vdda + i_vccd)*1e6
echo "first_stopped $&current_ua" >> powerdown.txt
unlet i_vdda i_vccd current_ua

* Convert 2 Vpp over four periods, then assert PD in HOLD at 3.4 us, 1.2 us
* after START, well past the sequencer's latency to VALID.
echo "after a conversion, CLK running"
alterparam tstart=2.2u
alterparam tclkstop=1
alterparam tstop=5.4u
reset
alter @vpd[pwl] = [ 0 $logic 0.2u $logic 0.2001u 0 3.4u 0 3.4001u $logic ]
run
meas tran u_valid find v(valid) at=3.39e-6
meas tran i_vdda avg i(vdda) from=4.4e-6 to=5.4e-6
meas tran i_vccd avg i(vccd) from=4.4e-6 to=5.4e-6
let current_ua = -(i_vdda + i_vccd)*1e6
let half = $logic/2
if u_valid < half
  echo "no result held when PD was asserted"
  echo "after_running nan" >> powerdown.txt
else
  echo "after_running $&current_ua" >> powerdown.txt
end
unlet u_valid i_vdda i_vccd current_ua

* Stop CLK in HOLD before PD so that the power-down cannot rely on a clock edge.
* This case runs a peak conversion (PERIODS 4, clamped to 2), so that PD
* finds the peak detector's branches on under PEAK in HOLD.
echo "after a peak conversion, CLK stopped"
alterparam tclkstop=3.3u
alterparam peakmode=1
reset
alter @vpd[pwl] = [ 0 $logic 0.2u $logic 0.2001u 0 3.4u 0 3.4001u $logic ]
run
meas tran u_valid find v(valid) at=3.39e-6
meas tran i_vdda avg i(vdda) from=4.4e-6 to=5.4e-6
meas tran i_vccd avg i(vccd) from=4.4e-6 to=5.4e-6
let current_ua = -(i_vdda + i_vccd)*1e6
let half = $logic/2
if u_valid < half
  echo "no result held when PD was asserted"
  echo "after_stopped nan" >> powerdown.txt
else
  echo "after_stopped $&current_ua" >> powerdown.txt
end
.endc
.end
