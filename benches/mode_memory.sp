gopburst integrate conversion after a peak conversion, against one after an integrate conversion

* Solve with Sparse, as the back-to-back deck does.
.option sparse
.param fburst=12e6 tper={1/fburst} vcm=2.1 tramp=10n trstn=50n
.param trelease=0.2u tclkstop=1
* START pin edges 2 ns after a CLK edge, (PERIODS + 4) periods and one ADC period apart
.param ts1={27*tper+2n} ts2={ts1+9*tper} ts3={ts2+9*tper} ts4={ts3+6*tper} tstop={ts4+12*tper}
.include benches/fixture_dut.sp

* 0.25 Vpp, 2 Vpp, 0.25 Vpp, 2 Vpp, each stepped in the HOLD before its window
vamp amp 0 pwl(0 0.0625 {ts1+10.5*tper} 0.0625 {ts1+10.5*tper+1n} 0.5 {ts1+19.5*tper} 0.5 {ts1+19.5*tper+1n} 0.0625
+ {ts1+25.5*tper} 0.0625 {ts1+25.5*tper+1n} 0.5)
bsp sp 0 v = {vcm} + v(amp)*sin(2*pi*fburst*time)
bsn sn 0 v = {vcm} - v(amp)*sin(2*pi*fburst*time)
rsp sp inp 200
rsn sn inn 200

* four START pulses of two periods
vstart start 0 pwl(0 0 {ts1} 0 {ts1+0.1n} {vccd} {ts1+2*tper} {vccd} {ts1+2*tper+0.1n} 0
+ {ts2} 0 {ts2+0.1n} {vccd} {ts2+2*tper} {vccd} {ts2+2*tper+0.1n} 0
+ {ts3} 0 {ts3+0.1n} {vccd} {ts3+2*tper} {vccd} {ts3+2*tper+0.1n} 0
+ {ts4} 0 {ts4+0.1n} {vccd} {ts4+2*tper} {vccd} {ts4+2*tper+0.1n} 0)

* four periods in integrate mode, one in peak mode for the third conversion,
* changed three periods before each START edge
vp0 periods0 0 pwl(0 0 {ts3-3*tper} 0 {ts3-3*tper+0.1n} {vccd} {ts4-3*tper} {vccd} {ts4-3*tper+0.1n} 0)
vp1 periods1 0 0
vp2 periods2 0 pwl(0 {vccd} {ts3-3*tper} {vccd} {ts3-3*tper+0.1n} 0 {ts4-3*tper} 0 {ts4-3*tper+0.1n} {vccd})
vp3 periods3 0 0
vmode mode 0 pwl(0 0 {ts3-3*tper} 0 {ts3-3*tper+0.1n} {vccd} {ts4-3*tper} {vccd} {ts4-3*tper+0.1n} 0)

* ADC sample capacitor, connected throughout
cadc vout 0 1p

.tran 1n {tstop}
.save v(vout) v(valid) v(xdut.integ) v(xdut.track) v(vccd)

.control
run

* change from reset of each conversion, from its window's opening to VALID
meas tran u_logic find v(vccd) at=100e-9
let half = u_logic/2
echo "# conversion mode vout_change_v" > mode_memory.txt
let k = 1
while k <= 4
  if k = 3
    meas tran t_open when v(xdut.track)=$&half rise=1
  else
    let edge = k - floor(k/4)
    meas tran t_open when v(xdut.integ)=$&half rise=$&edge
  end
  meas tran t_valid when v(valid)=$&half rise=$&k
  let before = t_open - 5e-9
  let at_valid = t_valid + 2e-9
  meas tran v_before find v(vout) at=$&before
  meas tran v_after find v(vout) at=$&at_valid
  let change = v_after - v_before
  let mode = (k = 3)
  echo "$&k $&mode $&change" >> mode_memory.txt
  if k = 2
    let after_integrate = change
  end
  if k = 4
    let after_peak = change
  end
  unlet t_open t_valid v_before v_after
  let k = k + 1
end
let mode_memory_mv = (after_peak - after_integrate)*1e3
echo "after_integrate_v = $&after_integrate"
echo "after_peak_v = $&after_peak"
echo "mode_memory_mv = $&mode_memory_mv"
.endc
.end
