gopburst mirror loop gain and peak-mode bandwidth
.include spice/gb_mirror.spice

.param ibias=10u

* supplies
vdda vdda 0 {vdd}
vdset dset 0 0.6

* Rebuild the loop from the devices of gb_mirror, with the same sizes and wire
* loads, and break it at the opamp's inverting input. That input is a bare
* gate, so the break loads neither side. Keep this copy in step with
* gb_mirror.
.subckt mirror_open vdda vss in d inject ib_op ib_is
xres vdda in n2 vss gb_mirror_res
xopamp vdda vss in inject gate ib_op gb_mirror_opamp
xmo d gate n2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmisd ib_is ib_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmis in ib_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwin in vss 10f
cwgate gate vss 5f
cwd d vss 10f

* close DC through an inductor, inject AC through a capacitor
lbreak n2 inject 1e6
cinject inject ac 1
vac ac 0 dc 0 ac 1
.ends mirror_open

* Close the loop as gb_mirror does, with a probe in MO's drain, for the
* peak-mode current gain. Keep this copy in step with gb_mirror too.
.subckt mirror_peak vdda vss in d ib_op ib_is
xres vdda in n2 vss gb_mirror_res
xopamp vdda vss in n2 gate ib_op gb_mirror_opamp
xmo drain gate n2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vmo drain d 0
xmisd ib_is ib_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmis in ib_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwin in vss 10f
cwgate gate vss 5f
cwd d vss 10f
.ends mirror_peak

* cusp, mid-scale and top of range, into every bank (1 to 3) and bank 0 alone (8 to 10)
xloop1 vdda 0 in1 d1 inject1 ibop1 ibis1 mirror_open
iin1 in1 0 0
xloop2 vdda 0 in2 d2 inject2 ibop2 ibis2 mirror_open
iin2 in2 0 50u
xloop3 vdda 0 in3 d3 inject3 ibop3 ibis3 mirror_open
iin3 in3 0 110u
xloop8 vdda 0 in8 d8 inject8 ibop8 ibis8 mirror_open
iin8 in8 0 0
xloop9 vdda 0 in9 d9 inject9 ibop9 ibis9 mirror_open
iin9 in9 0 50u
xloop10 vdda 0 in10 d10 inject10 ibop10 ibis10 mirror_open
iin10 in10 0 110u

* Peak mode at MO currents of 23 and 115 uA, the 0.25 and 2 Vpp crests on the
* pedestal, with the loop broken and closed. The inputs leave out the 10.15 uA
* that the mirror's own standing current adds at tt.
xloop4 vdda 0 in4 d4 inject4 ibop4 ibis4 mirror_open
iin4 in4 0 12.85u
xloop5 vdda 0 in5 d5 inject5 ibop5 ibis5 mirror_open
iin5 in5 0 104.85u
xpeak6 vdda 0 in6 d6 ibop6 ibis6 mirror_peak
iin6 in6 0 dc 12.85u ac 1
xpeak7 vdda 0 in7 d7 ibop7 ibis7 mirror_peak
iin7 in7 0 dc 104.85u ac 1

* bias lines
iop1 vdda ibop1 {ibias}
iop2 vdda ibop2 {ibias}
iop3 vdda ibop3 {ibias}
iis1 vdda ibis1 {ibias}
iis2 vdda ibis2 {ibias}
iis3 vdda ibis3 {ibias}
iop4 vdda ibop4 {ibias}
iop5 vdda ibop5 {ibias}
iop6 vdda ibop6 {ibias}
iop7 vdda ibop7 {ibias}
iis4 vdda ibis4 {ibias}
iis5 vdda ibis5 {ibias}
iis6 vdda ibis6 {ibias}
iis7 vdda ibis7 {ibias}
iop8 vdda ibop8 {ibias}
iop9 vdda ibop9 {ibias}
iop10 vdda ibop10 {ibias}
iis8 vdda ibis8 {ibias}
iis9 vdda ibis9 {ibias}
iis10 vdda ibis10 {ibias}
ipk4 vdda ibpk4 {ibias}
ipk5 vdda ibpk5 {ibias}
ipk6 vdda ibpk6 {ibias}
ipk7 vdda ibpk7 {ibias}

* Load D with the integrator through its steering device, and hold D at
* mid-range through an inductor, so at AC it sees only the integrator.
* integrate mode into every bank
xint1 d1 vout1 vdda 0 0 vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 vdda gb_integrator
cadc1 vout1 0 1p
ld1 d1 dset 1e6
xint2 d2 vout2 vdda 0 0 vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 vdda gb_integrator
cadc2 vout2 0 1p
ld2 d2 dset 1e6
xint3 d3 vout3 vdda 0 0 vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 vdda gb_integrator
cadc3 vout3 0 1p
ld3 d3 dset 1e6

* integrate mode into bank 0 alone
xint8 d8 vout8 vdda 0 0 vdda 0 0 0 0 0 0 0 0 0 0 vdda gb_integrator
cadc8 vout8 0 1p
ld8 d8 dset 1e6
xint9 d9 vout9 vdda 0 0 vdda 0 0 0 0 0 0 0 0 0 0 vdda gb_integrator
cadc9 vout9 0 1p
ld9 d9 dset 1e6
xint10 d10 vout10 vdda 0 0 vdda 0 0 0 0 0 0 0 0 0 0 vdda gb_integrator
cadc10 vout10 0 1p
ld10 d10 dset 1e6

* peak mode: D through the third steering device onto PR, the tracking peak
* detector on PR holding bank 0, and the dump and banks 1 to 7 open
xint4 d4 vout4 0 vdda 0 vdda 0 0 0 0 0 0 0 0 pr4 vdda 0 gb_integrator
xpk4 vdda 0 pr4 vout4 vdda 0 vdda 0 ibpk4 vdda gb_peak
cadc4 vout4 0 1p
xint5 d5 vout5 0 vdda 0 vdda 0 0 0 0 0 0 0 0 pr5 vdda 0 gb_integrator
xpk5 vdda 0 pr5 vout5 vdda 0 vdda 0 ibpk5 vdda gb_peak
cadc5 vout5 0 1p
xint6 d6 vout6 0 vdda 0 vdda 0 0 0 0 0 0 0 0 pr6 vdda 0 gb_integrator
xpk6 vdda 0 pr6 vout6 vdda 0 vdda 0 ibpk6 vdda gb_peak
cadc6 vout6 0 1p
xint7 d7 vout7 0 vdda 0 vdda 0 0 0 0 0 0 0 0 pr7 vdda 0 gb_integrator
xpk7 vdda 0 pr7 vout7 vdda 0 vdda 0 ibpk7 vdda gb_peak
cadc7 vout7 0 1p

.control
set num_threads=1

* report MO's current in the closed peak-mode copies
op
let mo_low = 1e6*v.xpeak6.vmo#branch
let mo_high = 1e6*v.xpeak7.vmo#branch
echo "mirror_loop: peak mode, MO carries $&mo_low uA and $&mo_high uA"

save v(inject1) v(inject2) v(inject3) v(inject4) v(inject5) v(inject8) v(inject9) v(inject10)
save v(xloop1.n2) v(xloop2.n2) v(xloop3.n2) v(xloop4.n2) v(xloop5.n2) v(xloop8.n2) v(xloop9.n2) v(xloop10.n2)
save v.xpeak6.vmo#branch v.xpeak7.vmo#branch
echo "mirror_loop: AC sweep, 1 kHz to 10 GHz, six integrate-mode and two peak-mode cases"
ac dec 60 1k 10g

foreach k 1 2 3 4 5 8 9 10

  * pick the case
  if $k = 1
    let loop = -v(xloop1.n2)/v(inject1)
  end
  if $k = 2
    let loop = -v(xloop2.n2)/v(inject2)
  end
  if $k = 3
    let loop = -v(xloop3.n2)/v(inject3)
  end
  if $k = 4
    let loop = -v(xloop4.n2)/v(inject4)
  end
  if $k = 5
    let loop = -v(xloop5.n2)/v(inject5)
  end
  if $k = 8
    let loop = -v(xloop8.n2)/v(inject8)
  end
  if $k = 9
    let loop = -v(xloop9.n2)/v(inject9)
  end
  if $k = 10
    let loop = -v(xloop10.n2)/v(inject10)
  end
  set case = "$k"

  * write the loop gain for scripts/phase_margin.py
  let lre = real(loop)
  let lim = imag(loop)
  wrdata loopgain_{$case}.dat lre lim
  echo "mirror_loop: wrote loopgain_{$case}.dat"
end

* Write I(MO)/I(in) for scripts/closed_loop_bandwidth.py. Each input source
* draws a unit AC current out of the input node, which MO repeats.
let gain = v.xpeak6.vmo#branch
let gre = real(gain)
let gim = imag(gain)
wrdata peakgain_23u.dat gre gim
echo "mirror_loop: wrote peakgain_23u.dat"
let gain = v.xpeak7.vmo#branch
let gre = real(gain)
let gim = imag(gain)
wrdata peakgain_115u.dat gre gim
echo "mirror_loop: wrote peakgain_115u.dat"
.endc
.end
