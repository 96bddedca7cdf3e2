gopburst supply current with VCCD ramping 1 us after VDDA, and wake after it
.param fburst=12e6 apk=0.5 vcm=2.1 tramp=100n trstn=1
.param trelease=1 tstart=1 tclkstop=1 tstop=4.4u
.include benches/fixture_macro.sp

.csparam logic_level = {vccd}
.csparam clock_period = {1/fburst}

.tran 1n {tstop}
.save v(vccd) v(ready) i(vdda) i(vccd)

.control
* Hold every logic input at VSS until VCCD is up, so that no pin feeds the
* logic supply through the cells' diodes while it is absent.
set logic = $&logic_level
let period = clock_period
let width = period/2 - 100e-12
set period = $&period
set width = $&width
alter @vccd[pwl] = [ 0 0 1u 0 1.1u $logic ]
alter @vpd[pwl] = [ 0 0 1u 0 1.1u $logic 2u $logic 2.0001u 0 ]
alter @vrst[pwl] = [ 0 0 1.2u 0 1.2001u $logic ]
alter @vclkraw[pulse] = [ 0 $logic 1.1u 100p 100p $width $period ]
alter vp2 dc = 0

echo "VDDA up, VCCD ramping at 1 us, PD released at 2 us"
run

* supply current while VCCD is absent, VDDA feeding IREF as well
meas tran i_vdda avg i(vdda) from=0.5e-6 to=1e-6
meas tran i_vccd avg i(vccd) from=0.5e-6 to=1e-6
let vccd_absent_current_ua = -(i_vdda + i_vccd)*1e6
echo "vccd_absent_current_ua = $&vccd_absent_current_ua"

* READY must stay low through WAKE and CAL, 18 periods after the release
let half = $logic/2
meas tran u_ready_early max v(ready) from=1.1e-6 to=3.5e-6
meas tran t_ready when v(ready)=$&half rise=1
let wake_after_ramp_us = (t_ready - 2e-6)*1e6
if u_ready_early > half
  echo "READY was high before the end of WAKE and CAL"
end
echo "wake_after_ramp_us = $&wake_after_ramp_us"
.endc
.end
