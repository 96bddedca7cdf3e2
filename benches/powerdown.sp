gopburst power-down current with the clock running and stopped
.param fburst=12e6 apk=0.5 vcm=2.1 tramp=10n trstn=50n
.param trelease=1 tstart=1 tclkstop=1 tstop=3u
.include benches/fixture_macro.sp

.tran 1n {tstop}
.save v(vdda) v(vccd) i(vdda) i(vccd)

.control
* current into VDDA (which also feeds IREF) and VCCD, averaged over the last microsecond
run
meas tran i_vdda_run avg i(vdda) from=2e-6 to=3e-6
meas tran i_vccd_run avg i(vccd) from=2e-6 to=3e-6
let running_ua = -(i_vdda_run + i_vccd_run)*1e6
echo "# case current_ua" > powerdown.txt
echo "running $&running_ua" >> powerdown.txt

alterparam tclkstop=0
reset
run
meas tran i_vdda_stop avg i(vdda) from=2e-6 to=3e-6
meas tran i_vccd_stop avg i(vccd) from=2e-6 to=3e-6
let stopped_ua = -(i_vdda_stop + i_vccd_stop)*1e6
echo "stopped $&stopped_ua" >> powerdown.txt
.endc
.end
