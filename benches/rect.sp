gopburst rectifier dead time at 0.25 and 2 Vpp

.param fburst=12e6 tper={1/fburst} ismall=12.5u ilarge=100u

.include benches/fixture_bias.sp

* two pairs driven by opposite sine currents, as the transconductor drives them
* The 43 fF at each X stands for the transconductor's output (35 fF) and the error amplifier
* with its wiring (8 fF), as the cx bench measures them at tt.
iasmall 0 xa1 sin(0 {ismall} {fburst})
ibsmall 0 xb1 sin(0 {-ismall} {fburst})
ialarge 0 xa2 sin(0 {ilarge} {fburst})
iblarge 0 xb2 sin(0 {-ilarge} {fburst})
cxa1 xa1 0 43f
cxb1 xb1 0 43f
cxa2 xa2 0 43f
cxb2 xb2 0 43f
xsmall xa1 xb1 irect1 vb1 vlift 0 gb_rect_pair
xlarge xa2 xb2 irect2 vb1 vlift 0 gb_rect_pair

* rectified output read at the mirror's input level
vir1 irect1 0 {vdd-0.04}
vir2 irect2 0 {vdd-0.04}

.tran 20p {12*tper}
.save i(vir1) i(vir2)

.control
run

* delay of the output after the zero crossing at 10.5 periods, taken at 5 % of the peak
* and less the 0.66 ns that an ideal rectifier needs to reach that level
let tper = 1/12e6
let t_zero = 10.5*tper
let t_late = t_zero + 0.25*tper
let ideal = 0.05/(2*pi*12e6)
let out_small = -i(vir1)
let out_large = -i(vir2)
meas tran floor_small min out_small from=$&t_zero to=$&t_late
meas tran floor_large min out_large from=$&t_zero to=$&t_late
let level_small = floor_small + 0.05*12.5e-6
let level_large = floor_large + 0.05*100e-6
meas tran t5_small when out_small=$&level_small rise=1 from=$&t_zero
meas tran t5_large when out_large=$&level_large rise=1 from=$&t_zero
let dead_time_ns_0p25 = (t5_small - t_zero - ideal)*1e9
let dead_time_ns_2p0 = (t5_large - t_zero - ideal)*1e9
echo "dead_time_ns_0p25 = $&dead_time_ns_0p25"
echo "dead_time_ns_2p0 = $&dead_time_ns_2p0"
.endc
.end
