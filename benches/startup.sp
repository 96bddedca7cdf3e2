gopburst bias start-up from all nodes at zero
.param fburst=12e6 apk=0.5 vcm=2.1 tramp=10n trstn=20n
.param trelease=30n tstart=1 tclkstop=1 tstop=2.5u
.include benches/fixture_macro.sp

.tran 1n {tstop} uic
.save v(xdut.pwron) v(vccd) v(xdut.xana.vb1) v.xdut.xana.vprobebias#branch v.xdut.xana.vprobeib1#branch v.xdut.xana.vprobeib2#branch v.xdut.xana.vprobeib3#branch v.xdut.xana.vprobeib4#branch v.xdut.xana.vprobeib5#branch v.xdut.xana.vprobeib6#branch v.xdut.xana.vprobeib7#branch v.xdut.xana.vprobeib8#branch v.xdut.xana.vprobeib9#branch v.xdut.xana.vprobeib10#branch v.xdut.xana.vprobeib11#branch

.control
run

* the bias's supply current, each bias line and the VB1 line, from PWRON rising
let enable = v(xdut.pwron)/(v(vccd) + 1e-3)
let vb1 = v(xdut.xana.vb1)
let bias = v.xdut.xana.vprobebias#branch
let ib1 = v.xdut.xana.vprobeib1#branch
let ib2 = v.xdut.xana.vprobeib2#branch
let ib3 = v.xdut.xana.vprobeib3#branch
let ib4 = v.xdut.xana.vprobeib4#branch
let ib5 = v.xdut.xana.vprobeib5#branch
let ib6 = v.xdut.xana.vprobeib6#branch
let ib7 = v.xdut.xana.vprobeib7#branch
let ib8 = v.xdut.xana.vprobeib8#branch
let ib9 = v.xdut.xana.vprobeib9#branch
let ib10 = v.xdut.xana.vprobeib10#branch
let ib11 = v.xdut.xana.vprobeib11#branch
linearize enable vb1 bias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11
wrdata startup.dat enable vb1 bias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11
.endc
.end
