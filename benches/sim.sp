gopburst whole macro, one conversion at 2 Vpp and 12 MHz
.param fburst=12e6 apk=0.5 vcm=2.1 tramp=10n trstn=50n
.param trelease=0.2u tstart=2.2u tclkstop=1 tstop=3.6u
.include benches/fixture_macro.sp

.tran 1n {tstop}
.save v(vout) v(ready) v(valid) v(xdut.integ) v(xdut.xana.integ_h) v(vdda) v(vccd) i(vdda) i(vccd)

.control
run

* events; a measure that misses its event leaves its vector undefined, and the next use stops the run with an error
meas tran u_logic find v(vccd) at=100e-9
let half = u_logic/2
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_on when v(xdut.integ)=$&half rise=1
meas tran t_off when v(xdut.integ)=$&half fall=1
meas tran t_valid when v(valid)=$&half rise=1
meas tran u_analog find v(vdda) at=100e-9
let half_analog = u_analog/2
let settled = t_ready
meas tran t_steer_on when v(xdut.xana.integ_h)=$&half_analog rise=1 from=$&settled
meas tran t_steer_off when v(xdut.xana.integ_h)=$&half_analog fall=1 from=$&settled
let before = t_on - 5e-9
let after = t_off + 100e-9
meas tran v_reset find v(vout) at=$&before
meas tran v_held find v(vout) at=$&after
meas tran v_end find v(vout) at=3.59e-6

* power over the active part, from READY to the end
meas tran i_vdda avg i(vdda) from=$&t_ready to=3.59e-6
meas tran u_vdda avg v(vdda) from=$&t_ready to=3.59e-6
meas tran i_vccd avg i(vccd) from=$&t_ready to=3.59e-6
meas tran u_vccd avg v(vccd) from=$&t_ready to=3.59e-6

let fullscale_v = v_held - v_reset
let active_power_mw = -(i_vdda*u_vdda + i_vccd*u_vccd)*1e3
let window_ns = (t_off - t_on)*1e9
let hold_drift_mv = (v_end - v_held)*1e3
let ready_us = (t_ready - 0.2e-6)*1e6
let valid_after_window_ns = (t_valid - t_off)*1e9
let valid_after_steering_ns = (t_valid - t_steer_off)*1e9
let steering_window_ns = (t_steer_off - t_steer_on)*1e9
echo "fullscale_v = $&fullscale_v"
echo "active_power_mw = $&active_power_mw"
echo "window_ns = $&window_ns"
echo "hold_drift_mv = $&hold_drift_mv"
echo "ready_us = $&ready_us"
echo "valid_after_window_ns = $&valid_after_window_ns"
echo "valid_after_steering_ns = $&valid_after_steering_ns"
echo "steering_window_ns = $&steering_window_ns"

* record for the datasheet plot
let integ = v(xdut.integ)
let ready_out = v(ready)
let valid_out = v(valid)
let vout_out = v(vout)
linearize integ ready_out valid_out vout_out
wrdata waveform.dat vout_out integ ready_out valid_out
.endc
.end
