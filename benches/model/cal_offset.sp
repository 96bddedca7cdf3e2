gopburst model block run: residual offset after calibration

.param fburst=12e6 tper={1/fburst} vcm=2.1 edge=100p

.include spice/gb_mirror.spice
.include benches/fixture_bias.sp

* signal path with the input open, as in CAL, and an ammeter at each transconductor output
* Read the offsets at the pins, because a drawn transconductor renumbers its devices.
vgp gp 0 {vcm}
vgn gn 0 {vcm}
xota vdda 0 gp gn outa outb trima trimb ib1 ib2 ib3 ib4 pwron gb_ota
vouta outa xa 0
voutb outb xb 0
xrect xa xb irect vb1 vlift 0 gb_rect_pair
xmir vdda 0 irect d ib5 ib6 gb_mirror
vdump d 0 0

* preset for two periods, loops closed through the 12 periods of CAL, then held
* The preset is cut short, because the bias here is ideal and settles at once.
vsa sample 0 pulse(0 {vdd} {2*tper} {edge} {edge} {12*tper-edge} 1)
vsab sampleb 0 pulse({vdd} 0 {2*tper} {edge} {edge} {12*tper-edge} 1)
vpr preset 0 pwl(0 {vdd} {2*tper} {vdd} {2*tper+edge} 0)
vprb presetb 0 pwl(0 0 {2*tper} 0 {2*tper+edge} {vdd})
xcala vdda 0 xa vrefx trima sample sampleb preset presetb ib7 ib8 pwron gb_cal_loop
xcalb vdda 0 xb vrefx trimb sample sampleb preset presetb ib9 ib10 pwron gb_cal_loop

.tran 0.1n {16*tper} 0 0.5n
.save i(vouta) i(voutb)

.control
run

* current that the transconductor delivers into each X, over the last period
let t_to = 16/12e6
let t_from = 15/12e6
let offset_a_avg = 1
let offset_b_avg = 1
meas tran offset_a_avg avg i(vouta) from=$&t_from to=$&t_to
meas tran offset_b_avg avg i(voutb) from=$&t_from to=$&t_to
if abs(offset_a_avg) > 0.5 or abs(offset_b_avg) > 0.5
  echo "cal_offset: no average of the offset currents"
  quit 1
end
echo "offset_a_a = $&offset_a_avg"
echo "offset_b_a = $&offset_b_avg"
.endc
.end
