gopburst mirror loop gain at three mirror currents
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

* cusp, mid-scale and top of range
xloop1 vdda 0 in1 d1 inject1 ibop1 ibis1 mirror_open
iin1 in1 0 0
xloop2 vdda 0 in2 d2 inject2 ibop2 ibis2 mirror_open
iin2 in2 0 50u
xloop3 vdda 0 in3 d3 inject3 ibop3 ibis3 mirror_open
iin3 in3 0 110u

* bias lines
iop1 vdda ibop1 {ibias}
iop2 vdda ibop2 {ibias}
iop3 vdda ibop3 {ibias}
iis1 vdda ibis1 {ibias}
iis2 vdda ibis2 {ibias}
iis3 vdda ibis3 {ibias}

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

.control
set num_threads=1
save v(inject1) v(inject2) v(inject3) v(xloop1.n2) v(xloop2.n2) v(xloop3.n2)
echo "mirror_loop: AC sweep, 1 kHz to 10 GHz, three mirror currents"
ac dec 60 1k 10g

let k = 1
while k <= 3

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
  let case = k
  set case = "$&case"

  * write the loop gain for scripts/phase_margin.py
  let lre = real(loop)
  let lim = imag(loop)
  wrdata loopgain_{$case}.dat lre lim
  echo "mirror_loop: wrote loopgain_{$case}.dat"
  let k = k + 1
end
.endc
.end
