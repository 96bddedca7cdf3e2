gopburst model check: peak-mode full scale of the analog path on transistors

.include spice/gb_mirror.spice
.include spice/gb_analog.spice

.param fburst=12e6 tper={1/fburst} vcm=2.1 edge=100p tramp=10n vpp=2.0
.param twake={6*tper} tstop={twake+12*tper}

.include benches/fixture_supplies.sp

* burst from the start, through 200 Ohm per side
bsp sp 0 v = {vcm} + {vpp/4}*sin(2*pi*fburst*time)
bsn sn 0 v = {vcm} - {vpp/4}*sin(2*pi*fburst*time)
rsp sp inp 200
rsn sn inn 200

* wake 6, CAL 8, ARM 1, TRACK 1, HOLD, PERIODS 1, edges on whole periods
* PEAK rises with ARM and stays high through HOLD; INTEG stays low.
vpwron pwron 0 pwl(0 0 20n 0 {20n+edge} {vccd})
vpreset preset 0 pwl(0 0 20n 0 {20n+edge} {vccd} {twake} {vccd} {twake+edge} 0)
vsample sample 0 pwl(0 0 {twake} 0 {twake+edge} {vccd} {twake+8*tper} {vccd} {twake+8*tper+edge} 0)
vreset reset 0 pwl(0 0 20n 0 {20n+edge} {vccd} {twake+8*tper} {vccd} {twake+8*tper+edge} 0)
vconn conn 0 pwl(0 0 {twake+8*tper} 0 {twake+8*tper+edge} {vccd} {twake+10*tper} {vccd} {twake+10*tper+edge} 0)
vpeak peak 0 pwl(0 0 {twake+8*tper} 0 {twake+8*tper+edge} {vccd})
vtrack track 0 pwl(0 0 {twake+9*tper} 0 {twake+9*tper+edge} {vccd} {twake+10*tper} {vccd} {twake+10*tper+edge} 0)
vinteg integ 0 0
vb4 bank4 0 0
vb5 bank5 0 0
vb6 bank6 0 0
vb7 bank7 0 0

xdut vdda vccd 0 inp inn iref vout pwron preset sample conn reset integ bank4 bank5 bank6 bank7 peak track gb_analog
cadc vout 0 1p

.tran 0.1n {tstop}
.save v(vout)

.control
run

* from the reset level, 5 ns before ARM, to VALID, one period after TRACK falls;
* the held crest does not depend on where VOUT starts in ARM
let tper = 1/12e6
let t_before = 14*tper - 5e-9
let t_after = 17*tper
let v_before = -1
let v_after = -1
meas tran v_before find v(vout) at=$&t_before
meas tran v_after find v(vout) at=$&t_after
if v_before < -0.5 or v_after < -0.5
  echo "peak_path: VOUT not found"
  quit 1
end
let change = v_after - v_before
echo "transistor_peak_fullscale_v = $&change"
.endc
.end
