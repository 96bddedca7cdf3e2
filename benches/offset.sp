gopburst residual offset after calibration
.include spice/gb_mirror.spice
.include spice/gb_analog.spice

.param fburst=12e6 tper={1/fburst} vcm=2.1 edge=100p tramp=10n
.param twake={6*tper} tcal={12*tper} tstop={twake+tcal+4*tper}

.include benches/fixture_supplies.sp

* quiet input through 200 Ohm per side
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 200
rsn sn inn 200

* wake, CAL, then the loops held with the input still open
vpwron pwron 0 pwl(0 0 20n 0 {20n+edge} {vccd})
vpreset preset 0 pwl(0 0 20n 0 {20n+edge} {vccd} {twake} {vccd} {twake+edge} 0)
vsample sample 0 pwl(0 0 {twake} 0 {twake+edge} {vccd} {twake+tcal} {vccd} {twake+tcal+edge} 0)
vreset reset 0 pwl(0 0 20n 0 {20n+edge} {vccd})
vconn conn 0 0
vinteg integ 0 0
vb4 bank4 0 0
vb5 bank5 0 0
vb6 bank6 0 0
vb7 bank7 0 0

vpeak peak 0 0
vtrack track 0 0
xdut vdda vccd 0 inp inn iref vout pwron preset sample conn reset integ bank4 bank5 bank6 bank7 peak track gb_analog
cadc vout 0 1p

.tran 0.5n {tstop}
.save v.xdut.vprobea#branch v.xdut.vprobeb#branch
.control
run

* offset current into each rectifier input, dumped by M2 less drawn through M1, which is
* what the transconductor delivers into X on average
* Average it over the last period.
let offset_a = v.xdut.vprobea#branch
let offset_b = v.xdut.vprobeb#branch
let t_end = 22*(1/12e6)
let t_from = t_end - 1/12e6
meas tran offset_a_avg avg offset_a from=$&t_from to=$&t_end
meas tran offset_b_avg avg offset_b from=$&t_from to=$&t_end
let residual_a_ua = offset_a_avg*1e6
let residual_b_ua = offset_b_avg*1e6
echo "residual_a_ua = $&residual_a_ua"
echo "residual_b_ua = $&residual_b_ua"
.endc
.end
