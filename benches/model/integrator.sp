gopburst model block run: integrator capacitance, reset and leakage

.param bank_on=1 vrst=0 vint=1 vstart=0.5

vdda vdda 0 {vdd}
vinteg integ 0 {vint*vdd}
vintegb integb 0 {(1-vint)*vdd}
vrst rst 0 {vrst*vdd}
vbk0 bank0 0 {bank_on*vdd}
vbk1 bank1 0 {bank_on*vdd}
vbk2 bank2 0 {bank_on*vdd}
vbk3 bank3 0 {bank_on*vdd}
vbk4 bank4 0 {bank_on*vdd}
vbk5 bank5 0 {bank_on*vdd}
vbk6 bank6 0 {bank_on*vdd}
vbk7 bank7 0 {bank_on*vdd}
xint d vout integ integb rst bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 0 gb_integrator

* mirror side of the steering pair, and a weak DC path so VOUT has a level
rd d 0 1g
rlevel vout level 1g
vlevel level 0 {vstart}
iac 0 vout dc 0 ac 1

.control
set noaskquit

* capacitance at VOUT while integrating, every bank on and every bank off
ac lin 1 1e6 1e6
let c_all = imag(1/v(vout))/(2*pi*1e6)
echo "c_all_f = $&c_all"
alterparam bank_on=0
reset
ac lin 1 1e6 1e6
let c_none = imag(1/v(vout))/(2*pi*1e6)
echo "c_none_f = $&c_none"
.endc
.end
