* gopburst macro
.subckt gopburst vdda vccd vss inp inn iref clk rst_n pd start periods0 periods1 periods2 periods3 ready valid vout

* sequencer on kit cells
xseq vccd vss clk rst_n pd start periods0 periods1 periods2 periods3 ready valid pwron preset sample conn reset integ bank0 bank1 bank2 bank3 gb_sequencer

* analog
xana vdda vccd vss inp inn iref vout pwron preset sample conn reset integ bank0 bank1 bank2 bank3 gb_analog

* wire loads
cwclk clk vss 20f
cwint integ vss 20f
.ends gopburst
