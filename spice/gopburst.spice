* gopburst macro
.subckt gopburst vdda vccd vss inp inn iref clk rst_n pd start periods0 periods1 periods2 periods3 mode ready valid vout

* sequencer on kit cells
xseq vccd vss clk rst_n pd start periods0 periods1 periods2 periods3 mode ready valid pwron preset sample conn reset integ bank0 bank1 bank2 bank3 peak track gb_sequencer

* analog
xana vdda vccd vss inp inn iref vout pwron preset sample conn reset integ bank0 bank1 bank2 bank3 peak track gb_analog

* wire loads
cwclk clk vss 20f
cwint integ vss 20f
.ends gopburst
