gopburst output noise of the signal path at its operating points over one period

* Solve with Sparse, since KLU breaks .noise.
.option sparse

.param vcm=2.1 vd=0 vhold=0.5 closed=0
.include spice/gb_mirror.spice
.include benches/fixture_bias.sp

* input held at one point of the burst, through 200 Ohm per side and the closed input switch
vsp sp 0 dc {vcm+vd/2} ac 1
vsn sn 0 dc {vcm-vd/2}
rsp sp inp 200
rsn sn inn 200
vconn conn 0 {vdd*(1-closed)}
vconnb connb 0 {vdd*closed}
xsw inp inn gp gn conn connb vdda 0 gb_input_switch

* signal path
xota vdda 0 gp gn xa xb trima trimb ib1 ib2 ib3 ib4 pwron gb_ota
xrect xa xb irect vb1 vlift 0 gb_rect_pair
xmir vdda 0 irect d ib5 ib6 gb_mirror

* Hold the loops in preset, which ties each hold node to the zero-trim level.
* A held trim has no DC path in .op, so its sampled noise is found apart, with
* the loops closed (closed = 1).
vsa sample 0 {vdd*closed}
vsab sampleb 0 {vdd*(1-closed)}
vpr preset 0 {vdd*(1-closed)}
vprb presetb 0 {vdd*closed}
xcala vdda 0 xa vrefx trimla sample sampleb preset presetb ib7 ib8 pwron gb_cal_loop
xcalb vdda 0 xb vrefx trimlb sample sampleb preset presetb ib9 ib10 pwron gb_cal_loop

* trim currents sensed at 1 V per A
vtrima trimla trima 0
vtrimb trimlb trimb 0
htrima ntrima 0 vtrima 1
htrimb ntrimb 0 vtrimb 1

* mirror output held at mid-scale, its current sensed as a voltage of 1 V per A
vd d 0 {vhold}
hsense nout 0 vd 1

.control
let tper = 1/12e6
let points = 12
let amplitudes = vector(2)
let amplitudes[0] = 0.25
let amplitudes[1] = 2.0
echo "# amplitude_vpp index vd_v iout_a" > noise_points.txt
let a = 0
while a < 2
  let vpp = amplitudes[a]
  let k = 0
  while k < points
    let vdiff = vpp/2*sin(2*pi*(k + 0.5)/points)
    let index = a*points + k
    set file = noise$&index
    alterparam vd = $&vdiff
    reset
    op
    let iout = i(vd)
    echo "$&vpp $&index $&vdiff $&iout" >> noise_points.txt
    setplot const
    noise v(nout) vsp dec 20 1k 10g
    setplot previous
    wrdata $file onoise_spectrum
    setplot const
    destroy all
    let k = k + 1
  end
  let a = a + 1
end

* Close the loops as in IDLE, with the input switch open, and take the rms of
* each trim current from 1 kHz up: the hold capacitor samples it as SAMPLE falls.
echo "# loop trim_rms_a" > cal_noise.txt
alterparam vd = 0
alterparam closed = 1
reset
op
foreach side 1 2
  if $side = 1
    noise v(ntrima) vsp dec 20 1k 10g
  else
    noise v(ntrimb) vsp dec 20 1k 10g
  end
  let trim_rms = onoise_total
  echo "cal_noise: loop $side, trim current $&trim_rms A rms"
  echo "$side $&trim_rms" >> cal_noise.txt
  setplot const
  destroy all
end
.endc
.end
