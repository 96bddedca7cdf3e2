gopburst wake from a first power-up
.param fburst=12e6 apk=0.5 vcm=2.1 tramp=100n trstn=150n
.param trelease=0.3u tstart=1 tclkstop=1 tstop=2.8u
.include benches/fixture_macro.sp

.tran 1n {tstop}
.save v(ready) v(vccd) @m.xdut.xana.xota.xmpca.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xota.xmnca.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xana.xota.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xota.xmncb.msky130_fd_pr__nfet_g5v0d10v5[id]
.control
run

* offset current into each rectifier input, dumped by M2 less drawn through M1, which is
* what the transconductor's output cascodes deliver into X on average
let ready_share = v(ready)/(v(vccd) + 1e-3)
let offset_a = @m.xdut.xana.xota.xmpca.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xana.xota.xmnca.msky130_fd_pr__nfet_g5v0d10v5[id]
let offset_b = @m.xdut.xana.xota.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xana.xota.xmncb.msky130_fd_pr__nfet_g5v0d10v5[id]
linearize ready_share offset_a offset_b
wrdata wake.dat ready_share offset_a offset_b
.endc
.end
