gopburst model block run: capacitance of the mirror's output at D

.param iin=40u vd=0.5

.include spice/gb_mirror.spice
.include benches/fixture_bias.sp

xmir vdda 0 in d ib5 ib6 gb_mirror
iin in 0 {iin}

* D held at mid-scale, as the steering switch holds it on VOUT while integrating
vd d 0 dc {vd} ac 1

.control
set noaskquit

* D rides on VOUT through the window, so this capacitance joins CINT
ac lin 1 1e6 1e6
let cd = -imag(i(vd))/(2*pi*1e6)
echo "cd_mirror_f = $&cd"
.endc
.end
