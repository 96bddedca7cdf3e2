gopburst model block run: peak detector gain, offset and tracking time constant through the mirror

.param tlevel=150n tramp=100n tstop={7*tlevel}

.include spice/gb_mirror.spice
.include benches/fixture_bias.sp

* Ramp the input to six rising levels 20 uA apart, each over 100 ns and then
* flat for 50 ns, so that each held level is the static one: the detector
* holds the highest point of any overshoot, and a step overshoots. The time
* constant comes from a last, 10 uA step.
xmir vdda 0 in d ib5 ib6 gb_mirror
iin in 0 pwl(0 0 {tramp} 5u {tlevel} 5u {tlevel+tramp} 25u {2*tlevel} 25u {2*tlevel+tramp} 45u
+ {3*tlevel} 45u {3*tlevel+tramp} 65u {4*tlevel} 65u {4*tlevel+tramp} 85u {5*tlevel} 85u {5*tlevel+tramp} 105u
+ {6*tlevel} 105u {6*tlevel+1n} 115u)

* D steered to PR, bank 0 alone under VOUT
vinteg integ 0 0
vintegb integb 0 {vdd}
vpeak peak 0 {vdd}
vpeakb peakb 0 0
vbank0 bank0 0 {vdd}
vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vtrack track 0 pwl(0 0 30n 0 30.1n {vdd})
btrackb trackb 0 v = {vdd} - v(track)
xint d vout integ integb rst bank0 0 0 0 0 0 0 0 0 pr peak peakb gb_integrator
xpeak vdda 0 pr vout peak peakb track trackb ib11 vdda gb_peak
cadc vout 0 1p

.tran 0.05n {tstop}
.save v(vout) v(pr)

.control
run

* held level at the end of each input level
let k = 1
while k <= 6
  let at = k*150e-9 - 1e-9
  meas tran held find v(vout) at=$&at
  let input = 5e-6 + (k - 1)*20e-6
  echo "peak_in_$&k = $&input"
  echo "peak_held_$&k = $&held"
  unlet held
  let k = k + 1
end

* tracking time constant: VOUT's lag behind PR at 63 % of the last step. PR
* itself follows the step through the mirror's delay, which shifts a crest
* and does not lower it, so only the detector's own lag counts.
meas tran step_from find v(vout) at=899e-9
meas tran step_to find v(vout) at=1049e-9
meas tran pr_from find v(pr) at=899e-9
meas tran pr_to find v(pr) at=1049e-9
let level63 = step_from + 0.632*(step_to - step_from)
let pr63 = pr_from + 0.632*(pr_to - pr_from)
meas tran t63 when v(vout)=$&level63 rise=1 from=900e-9
meas tran t63pr when v(pr)=$&pr63 rise=1 from=900e-9
let peak_tau_s = t63 - t63pr
echo "step_from_v = $&step_from"
echo "step_to_v = $&step_to"
echo "peak_tau_s = $&peak_tau_s"
.endc
.end
