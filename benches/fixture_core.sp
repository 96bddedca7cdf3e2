* gopburst signal path fixture, input open

.include spice/gb_mirror.spice
.include benches/fixture_bias.sp

* signal path with the input open, as in CAL
vgp gp 0 {vcm}
vgn gn 0 {vcm}
xota vdda 0 gp gn xa xb trima trimb ib1 ib2 ib3 ib4 pwron gb_ota
xrect xa xb irect vb1 vlift 0 gb_rect_pair
xmir vdda 0 irect d ib5 ib6 gb_mirror
vdump d 0 0
