gopburst whole macro, one peak conversion at 2 Vpp over one period
.param fburst=12e6 tper={1/fburst} apk=0.5 vcm=2.1 tramp=10n trstn=50n
.param trelease=0.2u tstart=2.2u tclkstop=1 tstop=3.9u
.include benches/fixture_dut.sp

* burst through 200 Ohm per side, zero crossing on the clock's rising edge
vsp sp 0 sin({vcm} {apk} {fburst} 0 0 0)
vsn sn 0 sin({vcm} {-apk} {fburst} 0 0 0)
rsp sp inp 200
rsn sn inn 200

* start, one period, peak mode
vstart start 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vccd})
vp0 periods0 0 {vccd}
vp1 periods1 0 0
vp2 periods2 0 0
vp3 periods3 0 0
vmode mode 0 {vccd}

* ADC sample capacitor, connected throughout
cadc vout 0 1p

.tran 0.5n {tstop}
.save v(vout) v(ready) v(valid) v(xdut.track) v(xdut.xana.pr) v(vdda) v(vccd) i(vdda) i(vccd)

.control
run

* events; a measure that misses its event leaves its vector undefined, and the next use stops the run with an error
meas tran u_logic find v(vccd) at=100e-9
let half = u_logic/2
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_on when v(xdut.track)=$&half rise=1
meas tran t_off when v(xdut.track)=$&half fall=1
meas tran t_valid when v(valid)=$&half rise=1
* Read the start at the reset level, 5 ns before ARM: the held crest does not
* depend on where VOUT starts, while ARM's own level moves with the bank
* switches' charge and with the input.
let tper = 1/12e6
let before = t_on - tper - 5e-9
let late = t_valid + 1e-6
meas tran v_reset find v(vout) at=$&before
meas tran v_valid find v(vout) at=$&t_valid
meas tran v_late find v(vout) at=$&late
meas tran pr_crest max v(xdut.xana.pr) from=$&t_on to=$&t_off

* power over the active part, from READY to the end
meas tran i_vdda avg i(vdda) from=$&t_ready to=3.89e-6
meas tran u_vdda avg v(vdda) from=$&t_ready to=3.89e-6
meas tran i_vccd avg i(vccd) from=$&t_ready to=3.89e-6
meas tran u_vccd avg v(vccd) from=$&t_ready to=3.89e-6

let peak_fullscale_v = v_valid - v_reset
let peak_droop_mv = (v_late - v_valid)*1e3
let peak_power_mw = -(i_vdda*u_vdda + i_vccd*u_vccd)*1e3
let track_ns = (t_off - t_on)*1e9
let valid_after_window_ns = (t_valid - t_off)*1e9
let crest_to_vout_pct = 100*(v_valid - v_reset)/pr_crest
echo "peak_fullscale_v = $&peak_fullscale_v"
echo "peak_droop_mv = $&peak_droop_mv"
echo "peak_power_mw = $&peak_power_mw"
echo "track_ns = $&track_ns"
echo "valid_after_window_ns = $&valid_after_window_ns"
echo "crest_to_vout_pct = $&crest_to_vout_pct"

* record for the datasheet plot
let track_out = v(xdut.track)
let valid_out = v(valid)
let vout_out = v(vout)
let pr_out = v(xdut.xana.pr)
linearize track_out valid_out vout_out pr_out
wrdata peak_waveform.dat vout_out pr_out track_out valid_out
.endc
.end
