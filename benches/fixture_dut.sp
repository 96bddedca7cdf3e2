* gopburst macro with clock, reset and power-down

* Use Gear with a step of 1 ns at most: trapezoidal steps make the cells' outputs ring.
.option method=gear

.include spice/gb_mirror.spice
.include spice/gb_analog.spice
.include spice/gopburst.spice
.include build/seq/gb_sequencer.spice

.include benches/fixture_supplies.sp

* clock with 100 ps edges, stopped low after tclkstop
vclkraw clkraw 0 pulse(0 {vccd} 0 100p 100p {0.5/fburst-100p} {1/fburst})
bclk clk 0 v = v(clkraw) * (time < {tclkstop} ? 1 : 0)

* reset and power-down
vrst rst_n 0 pwl(0 0 {trstn} 0 {trstn+0.1n} {vccd})
vpd pd 0 pwl(0 {vccd} {trelease} {vccd} {trelease+0.1n} 0)

* macro
xdut vdda vccd 0 inp inn iref clk rst_n pd start periods0 periods1 periods2 periods3 mode ready valid vout gopburst
