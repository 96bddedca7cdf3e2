gopburst mirror transient gain at 12.5 and 100 uA peak
.include spice/gb_mirror.spice

.param ibias=10u
.param period=83.3333333n
.param release={3*period}

* Tighten the tolerances, because the figures are differences of about 1e-4
* between integrated charges.
.option reltol=1e-5 abstol=1e-13 chgtol=1e-18 method=gear

* bias lines, kept off the measured supplies
vbias vbias 0 {vdd}
iop0 vbias ibop0 {ibias}
iis0 vbias ibis0 {ibias}
iop1 vbias ibop1 {ibias}
iis1 vbias ibis1 {ibias}
iop2 vbias ibop2 {ibias}
iis2 vbias ibis2 {ibias}

* mirror with the standing current alone
vdda0 vdda0 0 {vdd}
xmirror0 vdda0 0 in0 d0 ibop0 ibis0 gb_mirror

* mirror at 12.5 uA peak
vdda1 vdda1 0 {vdd}
xmirror1 vdda1 0 in1 d1 ibop1 ibis1 gb_mirror
brect1 in1 rect1 i = 12.5u*abs(sin(2*pi*time/{period}))
vrect1 rect1 0 0

* mirror at 100 uA peak
vdda2 vdda2 0 {vdd}
xmirror2 vdda2 0 in2 d2 ibop2 ibis2 gb_mirror
brect2 in2 rect2 i = 100u*abs(sin(2*pi*time/{period}))
vrect2 rect2 0 0

* integrator loads behind current probes
vout0 d0 c0 0
cint0 c0 0 24.4p
cadc0 c0 0 1p
vout1 d1 c1 0
cint1 c1 0 24.4p
cadc1 c1 0 1p
vout2 d2 c2 0
cint2 c2 0 24.4p
cadc2 c2 0 1p

* reset held while the loops settle
vreset reset 0 pwl(0 1 {release} 1 {release+0.1n} 0)
sreset0 d0 0 reset 0 switch
sreset1 d1 0 reset 0 switch
sreset2 d2 0 reset 0 switch
.model switch sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
set num_threads=1
save i(vout0) i(vout1) i(vout2) i(vrect1) i(vrect2) i(vdda0) i(vdda2) v(in2) v(xmirror2.n2) v(d2)
echo "mirror: transient, reset for three periods, then four periods integrated"
tran 20p 600n 0 20p

* window of exactly four periods after the reset opens
let start = 3*83.3333333n + 0.5n
let stop = start + 4*83.3333333n

* integrate charges and supply currents
echo "mirror: measuring charges over the window"
let qout0 = -1e30
let qout1 = -1e30
let qout2 = -1e30
let qin1 = -1e30
let qin2 = -1e30
let supply0 = -1e30
let supply2 = -1e30
let output_end = -1e30
let input_peak = -1e30
let input_dip = 1e30
meas tran qout0 integ i(vout0) from=$&start to=$&stop
meas tran qout1 integ i(vout1) from=$&start to=$&stop
meas tran qout2 integ i(vout2) from=$&start to=$&stop
meas tran qin1 integ i(vrect1) from=$&start to=$&stop
meas tran qin2 integ i(vrect2) from=$&start to=$&stop
meas tran supply0 avg i(vdda0) from=$&start to=$&stop
meas tran supply2 avg i(vdda2) from=$&start to=$&stop
meas tran output_end find v(d2) at=$&stop
let input_error = v(in2) - v(xmirror2.n2)
meas tran input_peak max input_error from=$&start to=$&stop
meas tran input_dip min input_error from=$&start to=$&stop

* check every measure
let missing = 0
if qout0 < -1e29
  let missing = missing + 1
end
if qout1 < -1e29
  let missing = missing + 1
end
if qout2 < -1e29
  let missing = missing + 1
end
if qin1 < -1e29
  let missing = missing + 1
end
if qin2 < -1e29
  let missing = missing + 1
end
if supply0 < -1e29
  let missing = missing + 1
end
if supply2 < -1e29
  let missing = missing + 1
end
if output_end < -1e29
  let missing = missing + 1
end
if input_peak < -1e29
  let missing = missing + 1
end
if input_dip > 1e29
  let missing = missing + 1
end
if missing > 0
  echo "mirror: $&missing measures found no value"
  quit 1
end

* Remove the standing current with the zero-amplitude copy, so a constant
* error such as the opamp offset drops out and only gain remains.
let error_full = 100*((qout2 - qout0)/qin2 - 1)
let error_low = 100*((qout1 - qout0)/qin1 - 1)
let error_spread = error_full - error_low
let supply_full = -1e6*supply2
let supply_idle = -1e6*supply0
let pedestal = 1e6*qout0/(stop - start)
let input_error_peak = 1e3*max(abs(input_peak), abs(input_dip))
echo "gain_error_full_pct = $&error_full"
echo "gain_error_low_pct = $&error_low"
echo "gain_error_spread_pct = $&error_spread"
let amplitude_error = abs(error_spread)
echo "amplitude_error_pct = $&amplitude_error"
echo "supply_full_ua = $&supply_full"
echo "supply_idle_ua = $&supply_idle"
echo "pedestal_current_ua = $&pedestal"
echo "opamp_input_peak_mv = $&input_error_peak"
echo "output_end_v = $&output_end"
.endc
.end
