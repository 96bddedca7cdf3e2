* gopburst rectifier pair
.subckt gb_rect_pair xa xb irect vb1 vlift vss

* side A
xm1a irect vb1 xa vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ common gate; 0.2 uA rest is deep weak inversion, Vgs-Vt about 0.2 V at the 100 uA peak
xm2a xa xa vlift vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dump diode matched to M1A so the swing at X is symmetric; minimum L keeps C at X low

* side B
xm1b irect vb1 xb vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as M1A
xm2b xb xb vlift vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as M2A
.ends gb_rect_pair
