gopburst mirror start-up into the drawn integrator
.include spice/gb_mirror.spice

* bias lines rise from zero at 10 ns, as when PWRON releases the clamps
vdda vdda 0 {vdd}
iop1 vdda ibop1 pwl(0 0 10n 0 20n 10u)
iis1 vdda ibis1 pwl(0 0 10n 0 20n 10u)
iop2 vdda ibop2 pwl(0 0 10n 0 20n 10u)
iis2 vdda ibis2 pwl(0 0 10n 0 20n 10u)
iop3 vdda ibop3 pwl(0 0 10n 0 20n 10u)
iis3 vdda ibis3 pwl(0 0 10n 0 20n 10u)

* the cusp and the top of the range into the dump, as at power-up, and the cusp into every bank
xmir1 vdda 0 in1 d1 ibop1 ibis1 gb_mirror
iin1 in1 0 0
vmo1 d1 dint1 0
xint1 dint1 vout1 0 vdda 0 vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 vdda gb_integrator
cadc1 vout1 0 1p
xmir2 vdda 0 in2 d2 ibop2 ibis2 gb_mirror
iin2 in2 0 pwl(0 0 10n 0 20n 110u)
vmo2 d2 dint2 0
xint2 dint2 vout2 0 vdda 0 vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 vdda gb_integrator
cadc2 vout2 0 1p
xmir3 vdda 0 in3 d3 ibop3 ibis3 gb_mirror
iin3 in3 0 0
vmo3 d3 dint3 0
xint3 dint3 vout3 vdda 0 0 vdda vdda vdda vdda vdda vdda vdda vdda 0 0 0 vdda gb_integrator
cadc3 vout3 0 1p

.tran 0.2n 1u uic
.save i(vmo1) i(vmo2) i(vmo3)

.control
run
* time after which MO's current stays within 1 % of its mean over the last 100 ns
foreach case 1 2 3
  meas tran final avg i(vmo$case) from=0.9u to=1u
  let error = abs(i(vmo$case) - final) - 0.01*abs(final)
  meas tran t_settle when error=0 cross=last
  let start_ns = (t_settle - 10e-9)*1e9
  let final_ua = final*1e6
  echo "mirror_start: case $case settles at $&final_ua uA"
  echo "mirror_start_ns_$case = $&start_ns"
  unlet final error t_settle start_ns final_ua
end
.endc
.end
