* gopburst transconductor
.subckt gb_ota vdda vss gp gn outa outb trima trimb ib1 ib2 ib3 ib4 pwron

* Tie the input pair's bulk to VSS: the macro uses no isolated well.
* Body effect then lowers gm by about 16 %, which the shorter degeneration restores.
* Each input is eight fingers of 25 um, in pairs on a shared drain strip, interdigitated
* A B B A B A A B in one row: 25 um stays in the model's bin of the 100 um fingers.
xmia1 folda gn srca vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58 $ input A, 200 um at L = 1 keeps the overdrive low so the degeneration sets gm
xmia2 folda gn srca vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmia3 folda gn srca vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmia4 folda gn srca vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmia5 folda gn srca vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmia6 folda gn srca vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmia7 folda gn srca vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmia8 folda gn srca vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmib1 foldb gp srcb vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58 $ input B, matched to A
xmib2 foldb gp srcb vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmib3 foldb gp srcb vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmib4 foldb gp srcb vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmib5 foldb gp srcb vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmib6 foldb gp srcb vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmib7 foldb gp srcb vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
xmib8 foldb gp srcb vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=1 ad=3.625 as=7.25 pd=25.29 ps=50.58
* Each degeneration half is two equal units in series, drawn A B B A in one row with a
* dummy unit at each end: two units of 6.435 um have the resistance of one 14.1 um unit
* with its single head (3448 Ohm at tt and 27 C, 0.13 % less at 85 C).
xrga1 srca rga vss sky130_fd_pr__res_high_po w=1.41 l=6.435 $ degeneration half; the resistance of one 14.1 um unit restores the gm that body effect on the input pair takes
xrga2 rga srcm vss sky130_fd_pr__res_high_po w=1.41 l=6.435
xrgb1 srcm rgb vss sky130_fd_pr__res_high_po w=1.41 l=6.435 $ second half
xrgb2 rgb srcb vss sky130_fd_pr__res_high_po w=1.41 l=6.435

* bias lines ib1..ib3: one unit each, and an equal slice of every large current
xd1 ib1 ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ ib1 lands here, 10 uA
xd2 ib2 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ ib2 lands here, 10 uA
xd3 ib3 ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ ib3 lands here, 10 uA
* tails: 30 units a side
xmta10 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta11 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta12 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta13 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta14 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta15 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta16 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta17 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta18 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta19 taila ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta20 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta21 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta22 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta23 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta24 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta25 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta26 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta27 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta28 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta29 taila ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta30 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta31 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta32 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta33 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta34 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta35 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta36 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta37 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta38 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmta39 taila ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* tail cascode A: eight fingers of 22.5 um, in the model's bin of 90 um
xmtca_0 srca ib4 taila vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58 $ tail cascode A
xmtca_1 srca ib4 taila vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtca_2 srca ib4 taila vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtca_3 srca ib4 taila vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtca_4 srca ib4 taila vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtca_5 srca ib4 taila vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtca_6 srca ib4 taila vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtca_7 srca ib4 taila vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtb10 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb11 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb12 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb13 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb14 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb15 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb16 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb17 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb18 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb19 tailb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb20 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb21 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb22 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb23 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb24 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb25 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb26 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb27 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb28 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb29 tailb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb30 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb31 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb32 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb33 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb34 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb35 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb36 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb37 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb38 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtb39 tailb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmtcb_0 srcb ib4 tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58 $ tail cascode B
xmtcb_1 srcb ib4 tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtcb_2 srcb ib4 tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtcb_3 srcb ib4 tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtcb_4 srcb ib4 tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtcb_5 srcb ib4 tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtcb_6 srcb ib4 tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
xmtcb_7 srcb ib4 tailb vss sky130_fd_pr__nfet_g5v0d10v5 w=22.5 l=1 ad=3.2625 as=6.525 pd=22.79 ps=45.58
* sinks: 21.5 units a side, middle cascodes at the same density as the tail cascodes
xmsa10 sinka ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa11 sinka ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa12 sinka ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa13 sinka ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa14 sinka ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa15 sinka ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa16 sinka ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa20 sinka ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa21 sinka ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa22 sinka ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa23 sinka ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa24 sinka ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa25 sinka ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa26 sinka ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa30 sinka ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa31 sinka ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa32 sinka ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa33 sinka ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa34 sinka ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa35 sinka ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsa36 sinka ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsah sinka ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ half unit, trims the systematic offset
* middle cascode A: six fingers of 21.5 um, in the model's bin of 64.5 um
xmnma_0 trima ib4 sinka vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58 $ middle cascode A
xmnma_1 trima ib4 sinka vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
xmnma_2 trima ib4 sinka vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
xmnma_3 trima ib4 sinka vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
xmnma_4 trima ib4 sinka vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
xmnma_5 trima ib4 sinka vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
xmsb10 sinkb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb11 sinkb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb12 sinkb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb13 sinkb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb14 sinkb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb15 sinkb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb16 sinkb ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb20 sinkb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb21 sinkb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb22 sinkb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb23 sinkb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb24 sinkb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb25 sinkb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb26 sinkb ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb30 sinkb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb31 sinkb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb32 sinkb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb33 sinkb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb34 sinkb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb35 sinkb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsb36 sinkb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsbh sinkb ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.5 l=1.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ half unit, trims the systematic offset
xmnmb_0 trimb ib4 sinkb vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58 $ middle cascode B
xmnmb_1 trimb ib4 sinkb vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
xmnmb_2 trimb ib4 sinkb vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
xmnmb_3 trimb ib4 sinkb vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
xmnmb_4 trimb ib4 sinkb vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
xmnmb_5 trimb ib4 sinkb vss sky130_fd_pr__nfet_g5v0d10v5 w=21.5 l=1 ad=3.1175 as=6.235 pd=21.79 ps=43.58
* nMOS reference of the tops: 24 units, 240 uA
xmr10 nref ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr11 nref ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr12 nref ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr13 nref ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr14 nref ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr15 nref ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr16 nref ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr17 nref ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr20 nref ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr21 nref ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr22 nref ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr23 nref ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr24 nref ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr25 nref ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr26 nref ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr27 nref ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr30 nref ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr31 nref ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr32 nref ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr33 nref ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr34 nref ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr35 nref ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr36 nref ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmr37 nref ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* reference cascode: six fingers of 24 um, in the model's bin of 72 um
xmrc_0 gpt ib4 nref vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=3.48 as=6.96 pd=24.29 ps=48.58 $ reference cascode
xmrc_1 gpt ib4 nref vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=3.48 as=6.96 pd=24.29 ps=48.58
xmrc_2 gpt ib4 nref vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=3.48 as=6.96 pd=24.29 ps=48.58
xmrc_3 gpt ib4 nref vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=3.48 as=6.96 pd=24.29 ps=48.58
xmrc_4 gpt ib4 nref vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=3.48 as=6.96 pd=24.29 ps=48.58
xmrc_5 gpt ib4 nref vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=3.48 as=6.96 pd=24.29 ps=48.58

* pMOS reference (12 units) and tops (25 units a side)
xmpr0 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr1 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr2 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr3 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr4 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr5 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr6 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr7 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr8 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr9 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr10 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpr11 pref gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmprc0 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc1 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc2 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc3 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc4 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc5 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc6 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc7 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc8 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc9 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc10 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmprc11 gpt vbp2 pref vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmpta0 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta1 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta2 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta3 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta4 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta5 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta6 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta7 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta8 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta9 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta10 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta11 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta12 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta13 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta14 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta15 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta16 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta17 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta18 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta19 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta20 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta21 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta22 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta23 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpta24 topa gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptca0 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca1 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca2 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca3 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca4 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca5 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca6 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca7 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca8 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca9 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca10 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca11 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca12 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca13 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca14 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca15 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca16 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca17 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca18 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca19 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca20 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca21 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca22 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca23 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptca24 folda vbp2 topa vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptb0 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb1 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb2 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb3 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb4 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb5 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb6 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb7 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb8 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb9 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb10 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb11 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb12 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb13 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb14 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb15 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb16 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb17 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb18 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb19 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb20 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb21 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb22 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb23 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptb24 topb gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmptcb0 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb1 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb2 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb3 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb4 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb5 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb6 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb7 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb8 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb9 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb10 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb11 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb12 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb13 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb14 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb15 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb16 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb17 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb18 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb19 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb20 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb21 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb22 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb23 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmptcb24 foldb vbp2 topb vdda sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58

* output branches
* Each output cascode is drawn as two fingers on one shared output strip, the half
* drain area that ad gives here, and LVS merges the two.
xmpca outa vbp folda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pMOS cascode feeding outa
xmpcb outb vbp foldb vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pMOS cascode feeding outb
xmnca outa vbno trima vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.6 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ nMOS cascode at outa
xmncb outb vbno trimb vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.6 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ nMOS cascode at outb

* cascode gates
xd4 ib4 ib4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ib4 lands here, 10 uA; gate of the tail, middle and reference cascodes
xmfq vdda ib4 qref vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ follower at the middle cascodes' density: qref copies sink{a,b}
xmsq1 qref ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 30 uA at qref
xmsq2 qref ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmsq3 qref ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmpbo vbno gpt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top unit, 20 uA
xrbo vbno vbrep vss sky130_fd_pr__res_high_po w=1.41 l=55 $ step of trim{a,b} over sink{a,b}
xmbo vbrep vbrep qref vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.6 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ replica of xmnca at its density
xmn20 vbp2 ib1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 20 uA
xmn21 vbp2 ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmb2 vbp2 vbp2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5.2 l=2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ gate of the top cascodes
xmn10 vbp ib2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 20 uA
xmn11 vbp ib3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmbp vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=3 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate of xmpca/xmpcb, sets the fold nodes
* decoupling of the shared nMOS cascode gates, so one output's swing barely reaches the other
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xcbp2 vbp2 vdda sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xcbno vbno vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xcb4 ib4 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF

* power-down clamps
* Hold the pMOS gate lines at VDDA while PWRON is low. Left to their own diodes
* they creep up in subthreshold after a conversion, and the pMOS arrays draw a
* tail of current for microseconds.
xmcgpt gpt pwron vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, off while PWRON is at VDDA
xmcvbp vbp pwron vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as MCGPT
xmcvbp2 vbp2 pwron vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as MCGPT
.ends gb_ota
