* gopburst analog top
.subckt gb_analog vdda vccd vss inp inn iref vout pwron preset sample conn reset integ bank4 bank5 bank6 bank7 peak track

* level shifters
* INTEG and PEAK drive the steering devices through window shifters, whose
* complement rises only after the true output has fallen (break-before-make).
* Turn every shifter's leakers on while VCCD is absent, so each output falls to 0:
* the power shifter then holds the macro in power-down, and no output stage is left
* half on. Leakers that stayed on with VCCD present would draw a few uA in each
* shifter whose input is high, and PRESET, RESET and the banks are high in OFF.
xsense vdda vccd vss absent absentb gb_vccd_sense
xlspw pwron pwron_h pwronb_h vccd vdda vss absent absentb gb_level_shifter
xlspr preset preset_h presetb_h vccd vdda vss absent absentb gb_level_shifter
xlssa sample sample_h sampleb_h vccd vdda vss absent absentb gb_level_shifter
xlsco conn conn_h connb_h vccd vdda vss absent absentb gb_level_shifter
xlsrs reset reset_h resetb_h vccd vdda vss absent absentb gb_level_shifter
xlsin integ integ_h integb_h vccd vdda vss absent absentb gb_window_shifter
xlsb4 bank4 bank4_h bank4b_h vccd vdda vss absent absentb gb_level_shifter
xlsb5 bank5 bank5_h bank5b_h vccd vdda vss absent absentb gb_level_shifter
xlsb6 bank6 bank6_h bank6b_h vccd vdda vss absent absentb gb_level_shifter
xlsb7 bank7 bank7_h bank7b_h vccd vdda vss absent absentb gb_level_shifter
xlspk peak peak_h peakb_h vccd vdda vss absent absentb gb_window_shifter
xlstr track track_h trackb_h vccd vdda vss absent absentb gb_level_shifter

* bias
* Read the bias's supply current and each line's current here, since the drawn
* bias's devices are renumbered in its extraction.
xbias vdda_bias vss iref pwron_h pwronb_h vb1 vlift vrefx ib1_out ib2_out ib3_out ib4_out ib5_out ib6_out ib7_out ib8_out ib9_out ib10_out ib11_out gb_bias
vprobebias vdda vdda_bias 0
vprobeib1 ib1_out ib1 0
vprobeib2 ib2_out ib2 0
vprobeib3 ib3_out ib3 0
vprobeib4 ib4_out ib4 0
vprobeib5 ib5_out ib5 0
vprobeib6 ib6_out ib6 0
vprobeib7 ib7_out ib7 0
vprobeib8 ib8_out ib8 0
vprobeib9 ib9_out ib9 0
vprobeib10 ib10_out ib10 0
vprobeib11 ib11_out ib11 0

* signal path
xsw inp inn gp gn conn_h connb_h vdda vss gb_input_switch
xota vdda vss gp gn xao xbo trima trimb ib1 ib2 ib3 ib4 pwron_h gb_ota
* Read the offset currents into X here, since the drawn transconductor's devices
* are renumbered in its extraction.
vprobea xao xa 0
vprobeb xbo xb 0
xrect xa xb irect vb1 vlift vss gb_rect_pair
xmir vdda vss irect d ib5 ib6 gb_mirror
* PEAK deselects banks 1 to 3 and steers D to PR through the whole peak conversion.
xint d vout integ_h integb_h reset_h vdda peakb_h peakb_h peakb_h bank4_h bank5_h bank6_h bank7_h vss pr peak_h peakb_h gb_integrator
xpeak vdda vss pr vout peak_h peakb_h track_h trackb_h ib11 pwron_h gb_peak

* calibration loops
xcala vdda vss xa vrefx trima sample_h sampleb_h preset_h presetb_h ib7 ib8 pwron_h gb_cal_loop
xcalb vdda vss xb vrefx trimb sample_h sampleb_h preset_h presetb_h ib9 ib10 pwron_h gb_cal_loop

* wire loads
cwvb1 vb1 vss 40f
cwvl vlift vss 40f
cwvr vrefx vss 30f
cwpw pwron_h vss 60f
cwsa sample_h vss 30f
cwpk peak_h vss 30f
cwpkb peakb_h vss 30f
cwpr pr vss 20f
cwab absent vss 20f
cwabb absentb vss 20f
.ends gb_analog
