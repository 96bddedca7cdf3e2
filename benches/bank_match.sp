gopburst integrator bank match: capacitance that each bank adds at VOUT

vdda vdda 0 {vdd}

* One integrator with no bank selected, then one for each bank alone. VOUT is
* held at 0.5 V and D at 0.3 V with the steering devices open, as in hold.
vout0 vo0 0 dc 0.5 ac 1
vd0 d0 0 0.3
xint0 d0 vo0 0 vdda 0 0 0 0 0 0 0 0 0 0 0 0 vdda gb_integrator
vout1 vo1 0 dc 0.5 ac 1
vd1 d1 0 0.3
xint1 d1 vo1 0 vdda 0 vdda 0 0 0 0 0 0 0 0 0 0 vdda gb_integrator
vout2 vo2 0 dc 0.5 ac 1
vd2 d2 0 0.3
xint2 d2 vo2 0 vdda 0 0 vdda 0 0 0 0 0 0 0 0 0 vdda gb_integrator
vout3 vo3 0 dc 0.5 ac 1
vd3 d3 0 0.3
xint3 d3 vo3 0 vdda 0 0 0 vdda 0 0 0 0 0 0 0 0 vdda gb_integrator
vout4 vo4 0 dc 0.5 ac 1
vd4 d4 0 0.3
xint4 d4 vo4 0 vdda 0 0 0 0 vdda 0 0 0 0 0 0 0 vdda gb_integrator
vout5 vo5 0 dc 0.5 ac 1
vd5 d5 0 0.3
xint5 d5 vo5 0 vdda 0 0 0 0 0 vdda 0 0 0 0 0 0 vdda gb_integrator
vout6 vo6 0 dc 0.5 ac 1
vd6 d6 0 0.3
xint6 d6 vo6 0 vdda 0 0 0 0 0 0 vdda 0 0 0 0 0 vdda gb_integrator
vout7 vo7 0 dc 0.5 ac 1
vd7 d7 0 0.3
xint7 d7 vo7 0 vdda 0 0 0 0 0 0 0 vdda 0 0 0 0 vdda gb_integrator
vout8 vo8 0 dc 0.5 ac 1
vd8 d8 0 0.3
xint8 d8 vo8 0 vdda 0 0 0 0 0 0 0 0 vdda 0 0 0 vdda gb_integrator

.control
set noaskquit
ac lin 1 1e6 1e6

* capacitance at VOUT of each copy, then of each bank above the copy with none
let cap = vector(9)
let k = 0
while k < 9
  set source = vout$&k
  let cap[k] = -imag(i($source))/(2*pi*1e6)
  let k = k + 1
end
let none = cap[0]
let bank = cap[1,8] - none
let mean = mean(bank)
echo "bank_match: no bank $&none F, bank 0 to 7 above it $&bank F"
if none <= 0 or vecmin(bank) <= 0
  echo "bank_match: a bank adds no capacitance"
  quit 1
end
let worst = vecmax(abs(bank - mean))/mean*100
echo "bank_mismatch_pct = $&worst"
.endc
.end
