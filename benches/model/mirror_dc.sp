gopburst model block run: mirror gain, pedestal and output ceiling through the steering switch

.param iin=0 vo=0.5

.include spice/gb_mirror.spice
.include benches/fixture_bias.sp

xmir vdda 0 in d ib5 ib6 gb_mirror
iin in 0 {iin}

* integrator steering D onto VOUT, which is held
vinteg integ 0 {vdd}
vintegb integb 0 0
vrst rst 0 0
vbank bank 0 {vdd}
rpk pr 0 5k
xint d vout integ integb rst bank bank bank bank bank bank bank bank 0 pr 0 vdda gb_integrator
vo vout 0 {vo}

.control
set noaskquit

* gain and pedestal with VOUT at mid-scale
dc iin 0 130u 10u
let output = i(vo)
wrdata mirror_gain.txt output

* output against VOUT at a rectified average of 80 uA
alterparam iin=80u
reset
dc vo 0.1 2.9 0.02
let output = i(vo)
wrdata mirror_ceiling.txt output
.endc
.end
