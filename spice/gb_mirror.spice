* gopburst resistor-ratio current mirror
.subckt gb_mirror vdda vss in d ib_op ib_is

* ratio and opamp
xres vdda in n2 vss gb_mirror_res

* Put IN on the non-inverting input, because a rising gate lowers the output
* device's current and raises N2.
xopamp vdda vss in n2 gate ib_op gb_mirror_opamp

* output device
xmo d gate n2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, so it stays near weak inversion at the 10 uA cusp for the most gm there

* standing current
xmisd ib_is ib_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long for output resistance, 10 uA in
xmis in ib_is vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the diode, Is of 10 uA out of the input node

* wire loads
cwin in vss 10f
cwgate gate vss 5f
cwd d vss 10f
.ends gb_mirror
