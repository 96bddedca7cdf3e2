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

* peak-mode load on D
.subckt peak_load d vss
xrpk d vss vss sky130_fd_pr__res_high_po w=2 l=51 $ about 8.5 kOhm, the peak detector's load
csteer d vss 60f
.ends peak_load

* cusp, mid-scale and top of range
xloop1 vdda 0 in1 d1 inject1 ibop1 ibis1 mirror_open
iin1 in1 0 0
xloop2 vdda 0 in2 d2 inject2 ibop2 ibis2 mirror_open
iin2 in2 0 50u
xloop3 vdda 0 in3 d3 inject3 ibop3 ibis3 mirror_open
iin3 in3 0 110u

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

* Hold D at mid-range through an inductor, so at AC it sees only the
* integrator capacitance.
cint1 d1 0 24.4p
cadc1 d1 0 1p
ld1 d1 dset 1e6
cint2 d2 0 24.4p
cadc2 d2 0 1p
ld2 d2 dset 1e6
cint3 d3 0 24.4p
cadc3 d3 0 1p
ld3 d3 dset 1e6

* RPK and the steering devices on D in peak mode
xpk4 d4 0 peak_load
xpk5 d5 0 peak_load
xpk6 d6 0 peak_load
xpk7 d7 0 peak_load

.control
set num_threads=1

* report MO's current in the closed peak-mode copies
op
let mo_low = 1e6*v.xpeak6.vmo#branch
let mo_high = 1e6*v.xpeak7.vmo#branch
echo "mirror_loop: peak mode, MO carries $&mo_low uA and $&mo_high uA"

save v(inject1) v(inject2) v(inject3) v(inject4) v(inject5)
save v(xloop1.n2) v(xloop2.n2) v(xloop3.n2) v(xloop4.n2) v(xloop5.n2)
save v.xpeak6.vmo#branch v.xpeak7.vmo#branch
echo "mirror_loop: AC sweep, 1 kHz to 10 GHz, three integrator and two peak-mode cases"
ac dec 60 1k 10g

let k = 1
while k <= 5

  * pick the case
  if k = 1
    let loop = -v(xloop1.n2)/v(inject1)
  end
  if k = 2
    let loop = -v(xloop2.n2)/v(inject2)
  end
  if k = 3
    let loop = -v(xloop3.n2)/v(inject3)
  end
  if k = 4
    let loop = -v(xloop4.n2)/v(inject4)
  end
  if k = 5
    let loop = -v(xloop5.n2)/v(inject5)
  end
  let case = k
  set case = "$&case"

  * write the loop gain for scripts/phase_margin.py
  let lre = real(loop)
  let lim = imag(loop)
  wrdata loopgain_{$case}.dat lre lim
  echo "mirror_loop: wrote loopgain_{$case}.dat"
  let k = k + 1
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
