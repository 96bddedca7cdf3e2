* gopburst steady supplies and bias fixture

* supplies and bias
vdda vdda 0 {vdd}
vpw pwron 0 {vdd}
vpwb pwronb 0 0
vrefsup refsup 0 {vdd}
iref0 pref 0 10u
xmrefd pref pref refsup refsup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrefo iref pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias vdda 0 iref pwron pwronb vb1 vlift vrefx ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 gb_bias
