gopburst peak detector alone: eight crests from 0.25 to 2 Vpp, a slow ramp for its static error, then a hold
.option reltol=1e-4
.option sparse
.include spice/gb_peak.spice

.param fburst=12e6 tper={1/fburst} edge=100p ped=10.6u ipk_fs=105u periods=1
.param tcycle={8*tper} tramp0={8*tcycle+2*tper} tramp1={tramp0+1.5u} thold={tramp1+10n} tstop={thold+tper+1.02u}

* supply and bias line
vdda vdda 0 {vdd}
iib vdda ib 10u

* Drive PR as the mirror does in peak mode: the pedestal plus the full-wave
* rectified crest, one amplitude a cycle, through D's 60 fF of switches.
vamp amp 0 pwl(0 0.125 {1*tcycle} 0.125 {1*tcycle+1n} 0.25 {2*tcycle} 0.25 {2*tcycle+1n} 0.375
+ {3*tcycle} 0.375 {3*tcycle+1n} 0.5 {4*tcycle} 0.5 {4*tcycle+1n} 0.625
+ {5*tcycle} 0.625 {5*tcycle+1n} 0.75 {6*tcycle} 0.75 {6*tcycle+1n} 0.875
+ {7*tcycle} 0.875 {7*tcycle+1n} 1)
vcrest crest 0 pwl(0 1 {8*tcycle} 1 {8*tcycle+edge} 0)
bpr 0 pr i = v(crest)*({ped} + v(amp)*{ipk_fs}*abs(sin(2*pi*fburst*time)))

* After the crests, ramp PR from about 0.2 to 1.0 V at 0.5 V/us with TRACK held high,
* then drop it to the pedestal and hold with TRACK low and PEAK high, as HOLD does.
iramp 0 pr pwl(0 0 {8*tcycle} 0 {8*tcycle+edge} {ped+0.1*ipk_fs} {tramp0} {ped+0.1*ipk_fs} {tramp1} {ped+ipk_fs}
+ {thold} {ped+ipk_fs} {thold+1n} {ped})
cd pr 0 60f

* each cycle: reset 4 periods, ARM 1, window, hold
vpeakc peakc 0 pulse(0 {vdd} {4*tper} {edge} {edge} {tcycle-5*tper-edge} {tcycle} 8)
vpeakr peakr 0 pwl(0 0 {8*tcycle} 0 {8*tcycle+edge} {vdd})
bpeak peak 0 v = max(v(peakc), v(peakr))
bpeakb peakb 0 v = {vdd} - v(peak)
vtrackc trackc 0 pulse(0 {vdd} {5*tper} {edge} {edge} {periods*tper-edge} {tcycle} 8)
vtrackr trackr 0 pwl(0 0 {8*tcycle+tper} 0 {8*tcycle+tper+edge} {vdd} {thold} {vdd} {thold+edge} 0)
btrack track 0 v = max(v(trackc), v(trackr))
btrackb trackb 0 v = {vdd} - v(track)
vrstc rstc 0 pulse({vdd} 0 {4*tper} {edge} {edge} {tcycle-4*tper-edge} {tcycle} 8)
vrstend rstend 0 pwl(0 {vdd} {8*tcycle+tper} {vdd} {8*tcycle+tper+edge} 0)
brst rst 0 v = min(v(rstc), v(rstend))

* hold capacitance: bank 0 of the integrator, its reset switch and the ADC
xpeak vdda 0 pr vout peak peakb track trackb ib vdda gb_peak
xc0a vout b0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
xc0b vout b0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
xc0c vout b0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
xc0d vout b0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6
xmb0 b0 vdda 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmrst vout rst 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
cpar vout 0 0.7p
cadc vout 0 1p

.tran 0.05n {tstop}
.save v(vout) v(pr) v(xpeak.nn)

.control
set num_threads=1
run
let tper = 1/12e6
let k = 0
echo "# amplitude_vpp vout_change_v" > peak.txt
echo "# amplitude_vpp pr_crest_v" > peak_crest.txt
while k < 8
  let t_before = k*8*tper + 5*tper - 1e-9
  let t_after = k*8*tper + 7.5*tper
  let t_from = k*8*tper + 5*tper
  let t_to = k*8*tper + 7*tper
  meas tran v_before find v(vout) at=$&t_before
  meas tran v_after find v(vout) at=$&t_after
  meas tran pr_max max v(pr) from=$&t_from to=$&t_to
  let vpp = 0.25*(k + 1)
  let change = v_after - v_before
  echo "$&vpp $&change" >> peak.txt
  echo "$&vpp $&pr_max" >> peak_crest.txt
  unlet v_before v_after pr_max
  let k = k + 1
end

* static error on the ramp: VOUT against PR at 0.3 and at 0.8 V; the amplifier's
* gain is the ramp's span over the change of that error
let t_ramp = 8*8*tper + 2*tper
meas tran t_low when v(pr)=0.3 rise=1 from=$&t_ramp
meas tran t_high when v(pr)=0.8 rise=1 from=$&t_ramp
meas tran err_low find v(vout) at=$&t_low
meas tran err_high find v(vout) at=$&t_high
let error_low_mv = (err_low - 0.3)*1e3
let error_high_mv = (err_high - 0.8)*1e3
let amplifier_gain = 0.5/abs((err_high - 0.8) - (err_low - 0.3))
echo "static_error_low_mv = $&error_low_mv"
echo "static_error_high_mv = $&error_high_mv"
echo "amplifier_gain = $&amplifier_gain"

* hold: VOUT from one period after TRACK falls to 1 us later, PR at the pedestal
let t_held = 8*8*tper + 2*tper + 1.5e-6 + 10e-9 + tper
let t_late = t_held + 1e-6
meas tran v_held find v(vout) at=$&t_held
meas tran v_late find v(vout) at=$&t_late
let hold_droop_mv = (v_late - v_held)*1e3
echo "hold_droop_mv = $&hold_droop_mv"
wrdata peak_wave.dat v(vout) v(pr) v(xpeak.nn)
.endc
.end
