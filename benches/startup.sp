gopburst bias start-up from all nodes at zero
.param fburst=12e6 apk=0.5 vcm=2.1 tramp=10n trstn=20n
.param trelease=30n tstart=1 tclkstop=1 tstop=2.5u
.include benches/fixture_macro.sp

.tran 1n {tstop} uic
.save v(xdut.pwron) v(vccd) v(xdut.xana.vb1) @m.xdut.xana.xbias.xmnp.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmpf.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmpl.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp6.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp10.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xana.xbias.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
run

* branch currents of the bias block and the VB1 line, from PWRON rising
let enable = v(xdut.pwron)/(v(vccd) + 1e-3)
let vb1 = v(xdut.xana.vb1)
let mnp = @m.xdut.xana.xbias.xmnp.msky130_fd_pr__nfet_g5v0d10v5[id]
let mpr = @m.xdut.xana.xbias.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id]
let mpf = @m.xdut.xana.xbias.xmpf.msky130_fd_pr__pfet_g5v0d10v5[id]
let mpl = @m.xdut.xana.xbias.xmpl.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp1 = @m.xdut.xana.xbias.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp2 = @m.xdut.xana.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp3 = @m.xdut.xana.xbias.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp4 = @m.xdut.xana.xbias.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp5 = @m.xdut.xana.xbias.xmp5.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp6 = @m.xdut.xana.xbias.xmp6.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp7 = @m.xdut.xana.xbias.xmp7.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp8 = @m.xdut.xana.xbias.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp9 = @m.xdut.xana.xbias.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp10 = @m.xdut.xana.xbias.xmp10.msky130_fd_pr__pfet_g5v0d10v5[id]
let mp11 = @m.xdut.xana.xbias.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id]
linearize enable vb1 mnp mpr mpf mpl mp1 mp2 mp3 mp4 mp5 mp6 mp7 mp8 mp9 mp10 mp11
wrdata startup.dat enable vb1 mnp mpr mpf mpl mp1 mp2 mp3 mp4 mp5 mp6 mp7 mp8 mp9 mp10 mp11
.endc
.end
