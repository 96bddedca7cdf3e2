gopburst model block run: transconductor gain and compression from the pins

.param vcm=2.1 acin=1 acy=0

.include benches/fixture_bias.sp

* input switch closed, pins from 200 Ohm per side
vcm cm 0 {vcm}
vdiff vd 0 dc 0 ac {acin}
einp sp cm vd 0 0.5
einn cm sn vd 0 0.5
rsp sp inp 200
rsn sn inn 200
vconn conn 0 {vdd}
vconnb connb 0 0
xsw inp inn gp gn conn connb vdda 0 gb_input_switch

* transconductor at mid trim, outputs held at the rectifier's rest level
itra vdda trima 15u
itrb vdda trimb 15u
xota vdda 0 gp gn outa outb trima trimb ib1 ib2 ib3 ib4 pwron gb_ota
vya outa 0 dc 1.0 ac {acy}
vyb outb 0 dc 1.0

.control
set noaskquit

* static transfer, odd part taken by the script
dc vdiff -1.0 1.0 0.05
let current_a = i(vya)
let current_b = i(vyb)
wrdata ota_dc.txt current_a current_b

* small-signal gain at the burst frequency
ac lin 1 12e6 12e6
let gm_12mhz_a = abs(i(vya))
let gm_12mhz_b = abs(i(vyb))
echo "gm_12mhz_a = $&gm_12mhz_a"
echo "gm_12mhz_b = $&gm_12mhz_b"

* output capacitance and conductance of one side at 12 MHz, the other held
alterparam acin=0
alterparam acy=1
reset
ac lin 1 12e6 12e6
let cout = -imag(i(vya))/(2*pi*12e6)
let gout = -real(i(vya))
echo "cout_f = $&cout"
echo "gout_s = $&gout"
.endc
.end
