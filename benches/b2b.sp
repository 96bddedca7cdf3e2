gopburst back-to-back conversions at the shortest START spacing

* Solve with Sparse, since KLU took more than twice as long on this deck.
.option sparse
.param fburst=12e6 tper={1/fburst} vcm=2.1 tramp=10n trstn=50n
.param trelease=0.2u tclkstop=1
* START pin edges 2 ns after a CLK edge, (PERIODS + 4) periods and one ADC period apart
.param tfirst={27*tper+2n} spacing={13*tper} tstop={68*tper}
.param adc_at_valid=0
.include benches/fixture_dut.sp

* burst of 2 Vpp, then 0.25 Vpp, then 2 Vpp, stepped in HOLD while the input is open
vamp amp 0 pwl(0 0.5 {42*tper} 0.5 {42*tper+1n} 0.0625 {55*tper} 0.0625 {55*tper+1n} 0.5)
bsp sp 0 v = {vcm} + v(amp)*sin(2*pi*fburst*time)
bsn sn 0 v = {vcm} - v(amp)*sin(2*pi*fburst*time)
rsp sp inp 200
rsn sn inn 200

* three START pulses of four periods
vstart start 0 pulse(0 {vccd} {tfirst} 0.1n 0.1n {4*tper} {spacing} 3)

* ADC sample capacitor, connected throughout (adc_at_valid = 0) or only while VALID
* is high (adc_at_valid = 1), so that it brings the last result to the next one
bctl adcctl 0 v = {adc_at_valid} > 0.5 ? v(valid) : {vccd}
sadc vout adc adcctl 0 adcswitch
.model adcswitch sw vt={vccd/2} vh=0.1 ron=100 roff=1e12
cadc adc 0 1p

* eight periods
vp0 periods0 0 0
vp1 periods1 0 0
vp2 periods2 0 0
vp3 periods3 0 {vccd}
vmode mode 0 0

.tran 1n {tstop}
.save v(vout) v(valid) v(xdut.integ) v(vccd) v.xdut.xana.vprobea#branch v.xdut.xana.vprobeb#branch
.control
run

* offset current into each rectifier input, dumped by M2 less drawn through M1, which is
* what the transconductor delivers into X on average
let offset_a = v.xdut.xana.vprobea#branch
let offset_b = v.xdut.xana.vprobeb#branch
let tper = 1/12e6
meas tran u_logic find v(vccd) at=100e-9
let half = u_logic/2

echo "# idle_side offset_ua" > b2b_offset.txt
echo "# conversion vout_change_v" > b2b_change.txt
let opens = vector(3)
let changes = vector(3)

* each window: VOUT as it opens, its change, and the offsets over the end of the IDLE period before it
let k = 1
while k <= 3
  meas tran t_on when v(xdut.integ)=$&half rise=$&k
  meas tran t_off when v(xdut.integ)=$&half fall=$&k
  let t_open = t_on - 1e-9
  let t_held = t_off + 0.5*tper
  let t_idle_from = t_on - 1.5*tper
  let t_idle_to = t_on - tper
  meas tran v_open find v(vout) at=$&t_open
  meas tran v_held find v(vout) at=$&t_held
  meas tran idle_a avg offset_a from=$&t_idle_from to=$&t_idle_to
  meas tran idle_b avg offset_b from=$&t_idle_from to=$&t_idle_to
  let opens[k-1] = v_open*1e3
  let change = v_held - v_open
  let changes[k-1] = change
  let idle_a_ua = idle_a*1e6
  let idle_b_ua = idle_b*1e6
  echo "conversion$&k $&change" >> b2b_change.txt
  echo "idle_a$&k $&idle_a_ua" >> b2b_offset.txt
  echo "idle_b$&k $&idle_b_ua" >> b2b_offset.txt
  unlet t_on
  unlet t_off
  unlet v_open
  unlet v_held
  unlet idle_a
  unlet idle_b
  let k = k + 1
end

* VOUT against VSS as each window opens, with the reset's own charge injection common to all
let vout_open1_mv = opens[0]
let vout_open2_mv = opens[1]
let vout_open3_mv = opens[2]
echo "vout_open1_mv = $&vout_open1_mv"
echo "vout_open2_mv = $&vout_open2_mv"
echo "vout_open3_mv = $&vout_open3_mv"

* what the one IDLE period leaves of the result before, against the first window after a long reset
let memory2 = opens[1] - opens[0]
let memory3 = opens[2] - opens[0]
echo "# conversion vout_open_less_first_mv" > b2b_reset.txt
echo "conversion2 $&memory2" >> b2b_reset.txt
echo "conversion3 $&memory3" >> b2b_reset.txt

* full scale at eight periods, and the second 2 Vpp conversion, after a 0.25 Vpp one, against the first
let fullscale_8_v = changes[0]
let repeat_error_pct = (changes[2] - changes[0])/changes[0]*100
echo "fullscale_8_v = $&fullscale_8_v"
echo "repeat_error_pct = $&repeat_error_pct"

* VOUT of the 0.25 Vpp conversion, half a period after VALID, against its value just before
meas tran t_valid2 when v(valid)=$&half rise=2
let t_before = t_valid2 - 1e-9
let t_read = t_valid2 + 0.5*tper
meas tran v_before find v(vout) at=$&t_before
meas tran v_read find v(vout) at=$&t_read
let valid_read_error_mv = (v_read - v_before)*1e3
echo "valid_read_error_mv = $&valid_read_error_mv"
.endc
.end
