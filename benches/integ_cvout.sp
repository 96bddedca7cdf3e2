gopburst integrator capacitance at VOUT, bank 0 alone and every bank open
.include spice/gb_integrator.spice

.param bank_on=1 vlevel=0.5

* hold, with the steering pair and reset off and only bank 0 switched
vdda vdda 0 {vdd}
vinteg integ 0 0
vintegb integb 0 {vdd}
vrst rst 0 0
vbank bank0 0 {bank_on*vdd}
vopen open 0 0
rpk pr 0 5k
xint d vout integ integb rst bank0 open open open open open open open 0 pr 0 vdda gb_integrator

* mirror side of D, and a weak DC path that sets VOUT's level
rd d 0 1g
rlevel vout level 1g
vlevel level 0 {vlevel}
iac 0 vout dc 0 ac 1

.save v(vout)

.control
set noaskquit

* take C from the admittance at 1 MHz, bank 0 selected and then open
ac lin 1 1e6 1e6
let cvout_bank0_pf = imag(1/v(vout))/(2*pi*1e6)*1e12
echo "cvout_bank0_pf = $&cvout_bank0_pf"
alterparam bank_on=0
reset
ac lin 1 1e6 1e6
let cvout_open_pf = imag(1/v(vout))/(2*pi*1e6)*1e12
echo "cvout_open_pf = $&cvout_open_pf"
.endc
.end
