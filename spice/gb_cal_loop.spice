* gopburst offset calibration loop
.subckt gb_cal_loop vdda vss x vrefx trim sample sampleb preset presetb ib_ea ib_trim pwron

* error amplifier, tail straight from the bias line
* Each side is two fingers of 4 um, drawn A B B A between dummies.
xma1 da x ib_ea vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 a side for 0.35 uA of offset at 3 sigma, short and wide for gm in weak inversion; about 8 fF on X
xma2 da x ib_ea vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second finger of MA
xmb1 eo vrefx ib_ea vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to MA
xmb2 eo vrefx ib_ea vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second finger of MB
* Each load is two fingers of 1 um, drawn A B B A between dummies.
xmla1 da da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um2 load, long for matching
xmla2 da da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second finger of MLA
xmlb1 eo da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to MLA
xmlb2 eo da vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second finger of MLB

* sample switch and dummy
xmsn eo sample vh vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its charge moves the trim by nA only
xmsp eo sampleb vh vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pMOS half so the hold range reaches 2 V
xmdn vh sampleb vh vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half-size dummy takes back MSN's channel charge
xmdp vh sample vh vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy for MSP

* hold capacitor
xch vh vss sky130_fd_pr__cap_mim_m3_1 w=38.4 l=26 $ 2 pF, with the amplifier's gm it sets the loop crossover of 4 MHz or more; 31.6 um square reshaped to the height of the rows

* preset to zero trim
xmpn vh preset vtr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles 2 pF within a period
xmpp vh presetb vtr vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pMOS half

* trim bias
xmdt ib_trim ib_trim vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA line
xmnt pt ib_trim vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1
xmpdt pt pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ local pMOS reference
* Each split tail is two fingers of 6 um, drawn T1 T2 and T2 T1 about the trim pair.
xmpt1a st1 pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 uA split tail
xmpt1b st1 pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ second finger of MPT1
xmpt2a st2 pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 uA split tail
xmpt2b st2 pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ second finger of MPT2
xmcpt pt pwron vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the reference at VDDA in power-down, so no tail follows a conversion
xmpv vtr pt vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into RV

* zero-trim level
* RV and RT are equal units of 14.44 um in one row, RV in three groups and RT in two,
* symmetric about the centre. With each unit's own head RT keeps its single-unit value,
* and RV comes out 1.5 % higher, which lifts the zero-trim level by about 17 mV.
xrv1 vtr rv1 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ 110 kOhm in 11 units, 1.1 V at 10 uA, mid-range of the amplifier output
xrv2 rv1 rv2 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV
xrv3 rv2 rv3 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV
xrv4 rv3 rv4 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV
xrv5 rv4 rv5 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV
xrv6 rv5 rv6 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV
xrv7 rv6 rv7 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV
xrv8 rv7 rv8 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV
xrv9 rv8 rv9 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV
xrv10 rv9 rv10 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV
xrv11 rv10 vss vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RV

* degenerated trim pair
* Each side is two single fingers of 2 um, drawn M1 M2 M2 M1 between the tails.
xmt1a trim vh st1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its drain feeds the transconductor's cascode source
xmt1b trim vh st1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of MT1
xmt2a vss vtr st2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to MT1
xmt2b vss vtr st2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of MT2
xrt1 st1 rt1 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ 60 kOhm in 6 units, trim gm near 11 uS and plus or minus 15 uA over 0.9 V
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RT
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RT
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RT
xrt5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RT
xrt6 rt5 st2 vss sky130_fd_pr__res_high_po w=0.5 l=14.44 $ unit of RT
.ends gb_cal_loop
