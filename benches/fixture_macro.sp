* gopburst macro fixture, one conversion of four periods

.include benches/fixture_dut.sp

* burst through 200 Ohm per side, zero crossing on the clock's rising edge
vsp sp 0 sin({vcm} {apk} {fburst} 0 0 0)
vsn sn 0 sin({vcm} {-apk} {fburst} 0 0 0)
rsp sp inp 200
rsn sn inn 200

* start and period count
vstart start 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vccd})
vp0 periods0 0 0
vp1 periods1 0 0
vp2 periods2 0 {vccd}
vp3 periods3 0 0

* integrate mode unless a deck asks for a peak conversion
.param peakmode=0
vmode mode 0 {peakmode*vccd}

* ADC sample capacitor, connected throughout
cadc vout 0 1p
