* gopburst offset calibration loop
.subckt gb_cal_loop vdda vss x vrefx trim sample sampleb preset presetb ib_ea ib_trim pwron

* error amplifier, tail straight from the bias line
xma da x ib_ea vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 for 0.35 uA of offset at 3 sigma, short and wide for gm in weak inversion; about 8 fF on X
xmb eo vrefx ib_ea vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to MA
xmla da da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2 load, long for matching
xmlb eo da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to MLA

* sample switch and dummy
xmsn eo sample vh vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its charge moves the trim by nA only
xmsp eo sampleb vh vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pMOS half so the hold range reaches 2 V
xmdn vh sampleb vh vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half-size dummy takes back MSN's channel charge
xmdp vh sample vh vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy for MSP

* hold capacitor
xch vh vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, with the amplifier's gm it sets the loop crossover of 4 MHz or more

* preset to zero trim
xmpn vh preset vtr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 2 pF within a period
xmpp vh presetb vtr vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pMOS half

* trim bias
xmdt ib_trim ib_trim vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA line
xmnt pt ib_trim vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1
xmpdt pt pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ local pMOS reference
xmpt1 st1 pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 15 uA split tail
xmpt2 st2 pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 15 uA split tail
xmcpt pt pwron vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the reference at VDDA in power-down, so no tail follows a conversion
xmpv vtr pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into RV

* zero-trim level
xrv vtr vss vss sky130_fd_pr__res_high_po w=0.5 l=167 $ 110 kOhm, 1.1 V at 10 uA, mid-range of the amplifier output

* degenerated trim pair
xmt1 trim vh st1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its drain feeds the transconductor's cascode source
xmt2 vss vtr st2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to MT1
xrt st1 st2 vss sky130_fd_pr__res_high_po w=0.5 l=92 $ 60 kOhm, trim gm near 11 uS and plus or minus 15 uA over 0.9 V

* wire loads
cwx x vss 4f
cwvh vh vss 5f
cwtr trim vss 10f
.ends gb_cal_loop
