gopburst sequencer on kit cells, one conversion

.include build/seq/gb_sequencer.spice

.param tclk = 83.3333n
.param tedge = 100p
.param trelease = 270n
.param tstart = 1960n
.csparam trelease = {trelease}

* logic supply and threshold
vvccd vccd 0 {vccd}
vhalf half 0 {vccd/2}

* burst clock, 12 MHz
vclk clk_source 0 pulse(0 {vccd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_source clk 50

* controls
vrst rst_source 0 pwl(0 0 50n 0 {50n+tedge} {vccd})
vpd pd_source 0 pwl(0 {vccd} {trelease} {vccd} {trelease+tedge} 0)
* START comes in IDLE and is taken two edges after its first sample
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vccd})
rrst rst_source rst_n 50
rpd pd_source pd 50
rstart start_source start 50

* four periods, integrate mode
vp0 periods0 0 pwl(0 0)
vp1 periods1 0 pwl(0 0)
vp2 periods2 0 pwl(0 {vccd})
vp3 periods3 0 pwl(0 0)
vmode mode 0 pwl(0 0)

xseq vccd 0 clk rst_n pd start periods0 periods1 periods2 periods3 mode
+ ready valid pwron preset sample conn reset integ bank0 bank1 bank2 bank3 peak track gb_sequencer

* level shifter inputs and wiring
cready ready 0 15f
cvalid valid 0 15f
cpwron pwron 0 15f
cpreset preset 0 15f
csample sample 0 15f
cconn conn 0 15f
creset reset 0 15f
cinteg integ 0 15f
cbank0 bank0 0 15f
cbank1 bank1 0 15f
cbank2 bank2 0 15f
cbank3 bank3 0 15f
cpeak peak 0 15f
ctrack track 0 15f

.control
set num_threads=1
save v(half) v(integ) v(ready) v(valid) v(pwron) i(vvccd)
echo "seq_cells: transient, 3.2 us"

* Keep the step at 1 ns or less and integrate by Gear. At 10 ns steps the
* flip-flops missed clock edges, and trapezoidal steps rang on their outputs
* and once loaded a wrong count.
option method=gear
tran 1n 3.4u 0 1n

* Preset every measure so that a missed event shows
let integ_rise = -1
let integ_fall = -1
let ready_rise = -1
let valid_rise = -1
let pwron_rise = -1
let valid_low = -1
let ready_low = -1
let vccd_off = 1
let vccd_hold = 1

echo "seq_cells: measuring"
meas tran integ_rise when v(integ)=v(half) rise=1
meas tran integ_fall when v(integ)=v(half) fall=1
meas tran pwron_rise when v(pwron)=v(half) rise=1
meas tran ready_rise when v(ready)=v(half) rise=1
meas tran valid_rise when v(valid)=v(half) rise=1
meas tran valid_low min v(valid) from=2.85u to=3.4u
meas tran ready_low min v(ready) from=2.85u to=3.4u
meas tran vccd_off avg i(vvccd) from=100n to=260n
meas tran vccd_hold avg i(vvccd) from=2.85u to=3.4u

let found = 1
if integ_rise < 0 or integ_fall < 0
  echo "seq_cells: error: INTEG edges not found"
  let found = 0
end
if pwron_rise < 0 or ready_rise < 0 or valid_rise < 0
  echo "seq_cells: error: PWRON, READY or VALID rise not found"
  let found = 0
end
if valid_low < 0 or ready_low < 0 or vccd_off > 0 or vccd_hold > 0
  echo "seq_cells: error: HOLD levels or supply currents not measured"
  let found = 0
end

if found = 1
  let integ_width_ns = (integ_fall - integ_rise) * 1e9
  let pwron_after_release_ns = (pwron_rise - trelease) * 1e9
  let ready_after_release_ns = (ready_rise - trelease) * 1e9
  let valid_ns = valid_rise * 1e9
  let valid_after_integ_ns = (valid_rise - integ_fall) * 1e9
  let hold_valid_min_v = valid_low
  let hold_ready_min_v = ready_low
  let vccd_off_ua = -vccd_off * 1e6
  let vccd_hold_ua = -vccd_hold * 1e6
  print integ_width_ns
  print pwron_after_release_ns
  print ready_after_release_ns
  print valid_ns
  print valid_after_integ_ns
  print hold_valid_min_v
  print hold_ready_min_v
  print vccd_off_ua
  print vccd_hold_ua
end
.endc

.end
