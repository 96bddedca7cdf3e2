gopburst wake from a first power-up
.param fburst=12e6 apk=0.5 vcm=2.1 tramp=100n trstn=150n
.param trelease=0.3u tstart=1 tclkstop=1 tstop=2.8u
.include benches/fixture_macro.sp

.tran 1n {tstop}
.save v(ready) v(vccd) v.xdut.xana.vprobea#branch v.xdut.xana.vprobeb#branch
.control
run

* offset current into each rectifier input, dumped by M2 less drawn through M1, which is
* what the transconductor delivers into X on average
let ready_share = v(ready)/(v(vccd) + 1e-3)
let offset_a = v.xdut.xana.vprobea#branch
let offset_b = v.xdut.xana.vprobeb#branch
linearize ready_share offset_a offset_b
wrdata wake.dat ready_share offset_a offset_b
.endc
.end
