* gopburst mirror resistor ratio
.subckt gb_mirror_res vdda n1 n2 vss

* Place the four equal units in one row as A B B A: units 1 and 4 form R1,
* units 2 and 3 form R2, so both share one centroid and any linear gradient
* cancels in the ratio.

* R1, units 1 and 4
xr1a vdda r1mid vss sky130_fd_pr__res_high_po w=2 l=11 $ unit of about 2 kOhm, wide body for matching
xr1b r1mid n1 vss sky130_fd_pr__res_high_po w=2 l=11 $ same unit, R1 about 4 kOhm

* R2, units 2 and 3
xr2a vdda r2mid vss sky130_fd_pr__res_high_po w=2 l=11 $ same unit
xr2b r2mid n2 vss sky130_fd_pr__res_high_po w=2 l=11 $ same unit, R2 equals R1
.ends gb_mirror_res
