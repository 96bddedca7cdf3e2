gopburst model block run: integrator capacitance, reset and leakage

.param count=8 inverted=0 vrst=0 vint=1 vstart=0.5

vdda vdda 0 {vdd}
vinteg integ 0 {vint*vdd}
vintegb integb 0 {(1-vint)*vdd}
vrst rst 0 {vrst*vdd}

* banks below count on, or with inverted set, the others
vbk0 bank0 0 {vdd*abs(inverted - (0 < count ? 1 : 0))}
vbk1 bank1 0 {vdd*abs(inverted - (1 < count ? 1 : 0))}
vbk2 bank2 0 {vdd*abs(inverted - (2 < count ? 1 : 0))}
vbk3 bank3 0 {vdd*abs(inverted - (3 < count ? 1 : 0))}
vbk4 bank4 0 {vdd*abs(inverted - (4 < count ? 1 : 0))}
vbk5 bank5 0 {vdd*abs(inverted - (5 < count ? 1 : 0))}
vbk6 bank6 0 {vdd*abs(inverted - (6 < count ? 1 : 0))}
vbk7 bank7 0 {vdd*abs(inverted - (7 < count ? 1 : 0))}
rpk pr 0 5k
xint d vout integ integb rst bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 0 pr 0 vdda gb_integrator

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
alterparam inverted=1
reset
ac lin 1 1e6 1e6
let c_none = imag(1/v(vout))/(2*pi*1e6)
echo "c_none_f = $&c_none"

* Measure each period count's banks and their complement. The two together give the
* coupling between on and off bottom plates, and nothing of how the units are split.
foreach banks 4 5 6 7
  alterparam count=$banks
  alterparam inverted=0
  reset
  ac lin 1 1e6 1e6
  let c_on = imag(1/v(vout))/(2*pi*1e6)
  echo "c_on_f_$banks = $&c_on"
  alterparam inverted=1
  reset
  ac lin 1 1e6 1e6
  let c_off = imag(1/v(vout))/(2*pi*1e6)
  echo "c_off_f_$banks = $&c_off"
end
.endc
.end
