* gopburst supplies and reference fixture

* supplies, ramped from zero over tramp
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vccd vccd 0 pwl(0 0 {tramp} {vccd})

* IREF from VDDA through a pMOS mirror; its reference branch has a supply of its own
vrefsup refsup 0 pwl(0 0 {tramp} {vdd})
iref0 pref 0 10u
xmrefd pref pref refsup refsup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrefo iref pref vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
