Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn up. Each finding below names its failing case, the fix taken into the design, and the bench or run that covers it. Where the covering part is not built yet, the table says so, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With 200 uA tails and 120 uA output branches, the peak current at ff with low resistors plus a trim of -10 uA cuts the output cascode off at 2 Vpp.
     - Serious
     - Transconductor tails of 300 uA and output branches of 200 uA.
     - ``accuracy`` at every corner, and ``make trim-ends``: the 2 Vpp run at ff and at the ss_low_rc crossing with the trim forced to each end, recorded in ``doc/records.rst``.
   * - DR-2
     - IREF shunted to VSS in power-down keeps the 10 uA reference flowing from VDDA.
     - Serious
     - ``gb_bias`` opens the IREF diode link and clamps IREF to VDDA in power-down.
     - ``powerdown``, with IREF fed from VDDA through a pMOS current source and counted with VDDA and VCCD.
   * - DR-3
     - A synchronised PD never acts when CLK stops, and the shifter latches can turn the bias on while VCCD is absent.
     - Serious
     - PD and RST_N force OFF asynchronously, only the release is synchronised, CLK is gated in OFF, and a VCCD sense turns on every shifter's leakers while VCCD is absent, so each output falls to 0 and the bias stays off.
     - ``powerdown`` with CLK running and stopped, the sequencer testbench in ``make test``, and ``make vccd-ramp`` with VCCD ramping 1 us after VDDA, recorded in ``doc/records.rst``.
   * - DR-4
     - START sampled as a level is taken again in HOLD and resets CINT.
     - Serious
     - Two-stage synchroniser and rising-edge detector on START.
     - ``sim`` keeps START high through HOLD and reports ``hold_drift_mv``. The sequencer testbench in ``make test`` and the ``sequencer`` bench around the detector model check it too.
   * - DR-5
     - A fixed 21 pF overflows at 7 and 8 periods.
     - Serious
     - CINT in eight banks of 6.1 pF, banks 4 to 7 switched by the latched period count.
     - ``b2b`` at every corner in CI runs eight periods at 2 Vpp on transistors and prints fullscale_8_v. The ``period_sweep`` bench runs every count from 4 to 8 on the detector model, whose ceiling comes from the mirror's block run through the steering switch (1.61 V at ss, 1.95 V at tt, 2.31 V at ff, model_check in the CI run of commit 6cb5af9, schematic blocks), at tt in CI and at every corner by ``make sweep-periods``.
   * - DR-6
     - Loops closed in WAKE wind up, and wake measured only to READY cannot fail.
     - Serious
     - Loops open in WAKE, hold capacitors preset to zero trim in OFF and WAKE, crossover of 4 MHz or more, wake measured to the later of READY and both offsets within 1 uA.
     - ``wake`` from a first power-up, ``cal_loop``.
   * - DR-7
     - VB1 from a 0.2 uA replica takes longer than WAKE to settle.
     - Serious
     - Replica at 10 uA (50 times the rectifier current) making VB1, VREFX and VLIFT, with 1.2 pF on VB1.
     - ``startup``.
   * - DR-8
     - Minimum-size error amplifier devices give 1.2 uA of residual offset at 3 sigma.
     - Serious
     - Error amplifier input pair and loads of 4 um2 each, replica matched to M1 and M2.
     - ``offset``, 30 mismatch samples at typical.
   * - DR-9
     - Calibration loops closed in HOLD while CINT holds a result.
     - Serious
     - SAMPLE is asserted in CAL and IDLE only.
     - Sequencer testbench in ``make test``, the ``sequencer`` bench around the detector model, ``sim``.
   * - DR-10
     - Mirror opamp input range misstated.
     - Minor
     - Range taken as VDDA - 0.5 V to VDDA - 0.04 V, first stage checked at ss and 0 C.
     - ``mirror`` and ``mirror_loop`` at ss.
   * - DR-11
     - A sink for Is at MO's drain is starved while VOUT starts from VSS.
     - Minor
     - No sink; Is is integrated as a fixed pedestal.
     - ``sim``, ``accuracy``.
   * - DR-12
     - An asynchronous PD release can take 3 periods, and a free-running clock costs current in power-down.
     - Minor
     - Both taken into the wake and power-down budgets.
     - ``wake``, ``powerdown``.

Second round
------------

The plan was reviewed again with the first circuit's figures in hand, by reading the plan and the first circuit's netlists and waveforms, and by running cases that its benches did not run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - Every row sat in the models configuration with no drawn cell, so the accuracy row could pass on schematics while layout capacitance at X and at the mirror's input grew the dead time and mirror error unseen.
     - Serious
     - The rectifier pair, mirror opamp and resistor ratio are drawn by ``layout/gb_core.py``. Each gets its layout key in ``signoff/gopburst.toml``, so every macro bench simulates the extracted core, and two analog configurations gate DRC, LVS and extraction with one row each.
     - ``signoff/gopburst_rect.toml`` (rect_accuracy), ``signoff/gopburst_mirror.toml`` (mirror_pm), and every row of ``signoff/gopburst.toml`` at tt, ss and ff.
   * - DR-14
     - A START taken in HOLD opened the window 7 periods after its first sample against 4 from a settled IDLE, so a second six-period burst was caught late.
     - Serious
     - A START taken in IDLE or HOLD spends exactly one period in IDLE and one in ARM, so the window opens on the fourth CLK edge after the first sample from both. The latency is stated in the port table.
     - Sequencer testbench on RTL and gates, with two successive conversions. ``b2b`` runs three on transistors.
   * - DR-15
     - Banks driven straight from PERIODS joined a held result when the host changed the count, and banks cut off in one conversion kept old charge.
     - Serious
     - PERIODS is loaded on the edge that takes START, and that register alone drives the counter and the banks. Banks are deselected only from ARM to the end of HOLD.
     - Sequencer testbench, with 8 then 4 and 4 then 8 and the next START in the last window period and in HOLD.
   * - DR-16
     - An ADC capacitor connected at VALID carried the last result into VOUT, 30 mV (3 % of full scale) after a 2 Vpp burst.
     - Serious
     - The VOUT port row requires the ADC's capacitor to stay connected from the START edge until it samples, or to be discharged to VSS before it connects. The benches keep it connected.
     - ``make adc-precharge`` runs the forbidden case once and records its error.
   * - DR-17
     - VALID rose 0.14 ns before the steering control fell, so an ADC sampling on VALID could catch VOUT still moving.
     - Serious
     - VALID rises one CLK period after the window closes.
     - Sequencer testbench, and the project's row valid_after_steering: ``sim`` takes VALID against the level-shifted steering control, 82 ns at every corner.
   * - DR-18
     - After PD in HOLD at the end of a 2 Vpp conversion the macro drew 0.40 uA at tt, against 0.03 uA after a first power-up, because a node discharged slowly through a weak path.
     - Serious
     - The powerdown figure is the worst of four cases: first power-up and after a conversion, each with CLK running and stopped. The slow nodes were the transconductor's pMOS gate lines and the calibration loops' pMOS reference, which now have clamps to VDDA in power-down.
     - ``powerdown`` at every corner, 0 C and 85 C.
   * - DR-19
     - A START spacing of PERIODS + 3 periods let the second START be taken on the edge where VALID rose, so the first result never reached the ADC.
     - Serious
     - START pin edges at least (PERIODS + 4) periods plus the ADC's sampling time apart, stated in the port table.
     - Sequencer testbench, with a START launched just after a CLK edge at that spacing. ``b2b`` uses the same spacing.
   * - DR-20
     - The single period of IDLE between conversions was never run. A 500 Ohm reset path leaves 49 mV (4 % of full scale) on the next burst.
     - Serious
     - The reset switch is 40 um wide, so 1.2 V on every bank and the ADC falls under 0.5 mV in about 26 ns at tt.
     - ``b2b`` at every corner in CI: VOUT as each window opens and the residual offset at the end of each IDLE period, both rows of the project's own configuration.
   * - DR-21
     - Node X carries 90 fF on the schematic against the 60 fF of the plan.
     - Minor
     - The plan now states 90 fF on the schematic and at most 20 fF more from the drawn core. The rect_accuracy bench loads X with the transconductor's output and the error-amplifier gates.
     - ``rect_accuracy``, ``cx`` on the extracted core.
   * - DR-22
     - The bias start-up took 0.73 us at ss against 0.5 us of WAKE.
     - Minor
     - A 40 uA boost charges VB1 from PWRON until a replica detector trips, so the start-up falls to 0.22, 0.38 and 0.18 us at tt, ss and ff (startup bench in the CI run of commit 4bb31dc, core extracted), within WAKE at every corner.
     - ``startup`` and ``wake`` at every corner.
   * - DR-23
     - A model whose CINT is measured at the same PERIODS as the transistor run agrees with it even when a bank switch is wired to the wrong select line.
     - Serious
     - The integrator's block run measures VOUT with every bank on and with every bank off, and the model counts the selected banks from BANK.
     - ``model_check`` at every corner, and the planted fault that puts one unit of bank 3 on bank 4 in the drawn integrator and its schematic (5.7 to 5.9 % off over the corners in the CI run of commit e246fcf, model against the drawn cells extracted). It replaced a fault that drove bank 4's switch from bank 3's select line (24.9 to 25.1 % off in the CI run of commit 6cb5af9), which changed the schematic alone and no longer reaches the macro's benches once the integrator is drawn.
   * - DR-24
     - The model withholds a fixed dead charge at each turn-on, so it cannot show the rise of the transistors' linearity at 0.25 Vpp (0.07 % of full scale at tt, accuracy bench in the CI run of commit 6cb5af9, extracted core), and its period sweep reads lower than the accuracy row.
     - Minor
     - None in the model. The period sweep is read for the change with the period count, and the accuracy row on transistors stands for linearity. The datasheet says so.
     - ``accuracy`` on the extracted core at every corner, ``period_sweep``.

Third round
-----------

The landed macro and the plan's sections on the drawn signal path and the peak-detect mode were reviewed by reading the netlists, benches, model and datasheet, and by hand calculation. The findings on the peak-detect mode (DR-28 to DR-31) were taken into that mode when it was built, and are listed after this round's table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - The model read 0.81 to 1.00 % above the transistors at every corner, and no cause was named.
     - Serious
     - A copy of the analog path with ammeters between the stages found the cause: the INTEG shifter's outputs overlap by about 0.18 ns as the window closes, and VOUT steps by -1.9 to -7.1 mV, depending on VOUT, into the dump (steer_close block run at tt). The model now takes that step from the steer_close block run, the mirror's capacitance at D from mirror_cout, and the coupling between selected and deselected banks from the integrator's block run. model_check reads 0.00, −0.02 and +0.14 % at tt, ss and ff (CI run of commit e246fcf, model against the analog path with all five drawn cells extracted).
     - ``model_check`` at every corner in CI.
   * - DR-26
     - The model kept a fixed dead charge, so its linearity showed the compression alone (0.040 % at tt against 0.106 % on transistors).
     - Serious
     - The dead charge is q0 + k ln(Ipk/Ipk0), fitted to rect_dead at four peaks from an eighth of full scale to full scale, and each turn-on takes the peak of the lobe that its side dumped before. The model's eight-amplitude accuracy at four periods is 0.131, 0.141 and 0.138 % at tt, ss and ff against 0.105, 0.104 and 0.123 % on transistors (CI run of commit e246fcf). The model reads about 0.02 % high, because the rectifier's amplitude dependence in the whole path also depends on how long the input has been connected, which no block run reproduces yet.
     - ``model_check`` prints the model's linearity at every corner; ``period_sweep``; ``doc/records.rst``.
   * - DR-27
     - The datasheet gave no noise.
     - Minor
     - ``.noise`` of the signal path at 12 points of the burst, weighted by the four-period window: 0.137 % of full scale rms at 0.25 Vpp and 0.138 % at 2 Vpp counted from 1 kHz, 0.029 % from 1 MHz (``make noise`` at tt, netlists of commit 8139633, drawn cells extracted). Two thirds of the power at 10 kHz is the mirror opamp's flicker noise, which the calibration does not remove.
     - ``make noise``, recorded in ``doc/records.rst``.
   * - DR-32
     - ota_accuracy as first written held X fixed with ideal rectifiers, so it missed X's swing on the cascodes and the drawn transconductor's capacitance at X.
     - Minor
     - The bench loads the drawn transconductor with the rectifier pair and both calibration loops, which are closed in the calibration phase before each conversion as in the macro. X swings from 0.88 to 1.51 V at 2 Vpp at tt. The drawn transconductor adds 5.1 fF at X (cx bench at tt, netlists of commit 8139633).
     - ``ota_accuracy`` (gopburst_ota) at every corner, ``cx``.

Peak-detect mode
----------------

These are the third round's findings on the peak-detect mode, with the figures of the CI run of commit 12b603c (drawn cells extracted, gb_peak and the other undrawn blocks as schematics).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-28
     - Peak mode at 2 Vpp: the budget left out the transconductor's compression, all of which shows at a crest (0.27 %), so the sum reached 1.02 % against 1.0 %.
     - Serious
     - Budget line added, slewing and settling cut to 0.15 % each. The ota bench prints the compression at the crest beside the integral: 0.184 % at the crest and 0.163 % over the rectified period at tt (ota bench on the schematic, run on the netlists of commit 12b603c). peak_accuracy is 0.543, 0.324 and 0.537 % at tt, ss and ff.
     - ``peak_accuracy`` at every corner; ``ota``.
   * - DR-29
     - Peak mode at ss, 0 C: a mirror with 40 MHz closed-loop bandwidth loses 4.5 % of the crest at 2 Vpp and 10 % at 0.25 Vpp, 0.6 % of full scale of bend.
     - Serious
     - The mirror opamp's input pair is 16 um wide and its second stage runs on shorter devices at more than twice the current. The closed-loop bandwidth with MO on RPK, the lower of 23 and 115 uA, is 122.7, 115.9 and 115.9 MHz at tt, ss and ff, and mirror_pm 73.0, 77.7 and 67.5 deg.
     - ``mirror_bw_peak`` (mirror_loop) at every corner, the project's own row; ``mirror_pm``.
   * - DR-30
     - Peak mode with every bank open holds on about 1.7 pF of parasitics: droop of about 0.95 mV in 1 us at ff and 85 C, a discharged ADC capacitor takes 1 V to 0.41 V, junctions bend the result by about 1 %.
     - Serious
     - Bank 0 stays selected in peak mode. The deselected banks' floating bottom plates then leaked VOUT away through their off switches (-1.28 mV at ff in a peak_sim run with the first switches), so the bank switches are now four 10 um fingers at 1 um, which leak a third as much. peak_droop is -0.29, -0.23 and -0.69 mV, and peak_fullscale 0.968, 0.974 and 0.952 V.
     - ``peak_droop``, ``peak_fullscale`` at every corner; ``peak_hold`` on the detector alone.
   * - DR-31
     - The one-way device's gate moves about 85 mV over the input range, log-shaped; at an amplifier gain of 40 that is 0.2 % that the fit keeps.
     - Minor
     - The amplifier returns both halves of its pair to NN, so the tail's drift cancels: static gain 780, 1101 and 379 V/V at tt, ss and ff (peak bench, schematic of gb_peak).
     - ``peak_amp_gain`` at every corner, the project's own row; ``peak_accuracy``.

Fourth round
------------

The drawn transconductor and integrator, their decks and records, and the CI run of commit 01863db on a clean clone were reviewed by reading, and held-out cases were rerun on the five extracted cells. One more reading by hand calculation covered the plan's sections on the window hand-over, the rest of the analog path drawn, and the noise as the servo reads it. The figures below come from the CI run of commit 71b0d1f on a clean clone (eight drawn cells extracted, the level shifters, window shifters, VCCD sense and peak detector as schematics), unless an entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-33
     - As the window closes, the INTEG shifter's outputs overlap by about 0.18 ns, and VOUT discharges through the steering and dump devices together (1.49 mV at 0.11 V to 5.83 mV at 1.11 V, steer_close at tt in the CI run of commit 12b603c).
     - Serious
     - INTEG and PEAK drive the steering devices through gb_window_shifter, whose complement is NOR(out, nb) and rises only after the true output has fallen, 82 to 134 ps later over the corners. The step that is left is the steering device's channel charge: -1.45 mV at 0.11 V to -0.73 mV at 1.51 V at tt, -1.00 to -0.40 mV at ss and -1.95 to -1.12 mV at ff. The model takes it again from steer_close, and model_agreement moved from +0.49, +0.51 and +0.72 % (CI run of commit 12b603c) to +0.37, +0.45 and +0.64 % at tt, ss and ff. Accuracy is 0.036, 0.034 and 0.049 % against 0.081, 0.074 and 0.102 %.
     - ``close_departure`` (model_check) at every corner, the project's own row; ``model_agreement``; ``accuracy``; ``b2b``.
   * - DR-34
     - mirror_loop loaded D with an ideal 24.4 pF, and bank 0 alone was not run.
     - Serious
     - mirror_loop loads D with the extracted integrator through its steering device, into every bank and into bank 0 alone at 0, 50 and 110 uA, and in peak mode through the third steering device onto PR with the peak detector's schematic tracking there. mirror_pm is 72.96, 77.66 and 67.52 deg at tt, ss and ff (73.0, 77.7 and 67.5 deg with the ideal load), and mirror_bw_peak 120.0, 113.0 and 112.9 MHz against 122.7, 115.9 and 115.9 MHz with RPK and 60 fF on D in place of the drawn integrator and the detector. The gopburst_mirror configuration loads its loop the same way. ``make mirror-start`` starts the mirror from bias lines at zero: it settles within 1 % in 127, 134 and 121 ns at the cusp into the dump and into every bank, and in 108, 118 and 99 ns at 110 uA (record on the netlists of commit 4889215).
     - ``mirror_pm`` and ``mirror_bw_peak`` at every corner; ``make mirror-start``, recorded in ``doc/records.rst``.
   * - DR-35
     - The noise figure counted flicker noise that cancels in the servo's position error, and ran at tt only.
     - Minor
     - ``make noise`` gives the rms of one conversion and the rms of the difference of two conversions eight periods apart, weighted by ``|1 - exp(-j 2 pi f spacing)|^2`` beside the window, at tt, ss and ff. One conversion reads 0.133, 0.151 and 0.126 % of full scale rms at 2 Vpp at tt, ss and ff, and the difference 0.152, 0.173 and 0.145 % (``make noise`` on the netlists of commit 4889215, eight drawn cells extracted). In the signal path alone the difference removes most of the flicker noise (15.3 against 23.1 fC at tt); the held trim noise of DR-38 is about as large and doubles in it.
     - ``make noise``, recorded in ``doc/records.rst``; tests of the weight with a white level and a flicker band in ``make test``.
   * - DR-36
     - The crossings, mismatch, trim-ends, VCCD-ramp and ADC-precharge records predated the drawn cells.
     - Minor
     - All five were rerun on the eight drawn cells extracted (runs on the netlists of commit 4889215), and the noise, the mirror's start-up and a threshold gradient were added. Accuracy under mismatch is 0.037 to 0.041 % over five samples against 0.036 % without mismatch, accuracy at ss_hot and ss_low_rc 0.070 and 0.078 %, the trim ends keep every device in saturation with 27 mV least margin (that bench reads devices by name and so runs on the schematic), VCCD ramping draws 0.12 and 0.44 uA at tt and at ff and 85 C, and an ADC capacitor connected at VALID moves VOUT by 14.4 mV. At the crossings one figure now misses: mirror_bw_peak reads 83.2 MHz at ss_hot and 83.4 MHz at ff_high_rc against the project's 100 MHz, listed in ``signoff/pending`` with its cause not traced.
     - ``make crossings``, ``make accuracy-mismatch``, ``make trim-ends``, ``make vccd-ramp``, ``make adc-precharge``, recorded in ``doc/records.rst`` and ``doc/crossings.rst``.
   * - DR-37
     - CI took 29.0 min before the peak rows, and 42 to 48 min with them.
     - Minor
     - Not met. The bank fault is now aimed at a short row (bank_match), which cut the macro's faults from 9.5 min to 47 s, the accuracy deck steps at 0.4 ns and ota_accuracy at 0.2 ns with the same figures, and the project's rows run longest first. The three new configurations and the drawn bias, whose two 50-finger replicas extract as a hundred devices, added more than that saved: CI took 40 min on a clean clone of commit 71b0d1f, 39 min of it in the macro's benches, where each run took 1.2 to 3.1 times as long as beside three others. A shorter power-down wait, a 2 ns step in b2b and mode_memory, and looser tolerances on sim either moved a figure or saved 6 % at most (``doc/design_notes.rst``).
     - ``.ci/run`` on a clean clone.
   * - DR-38
     - The difference figure left out the noise that each conversion's loops sample onto their hold capacitors in the IDLE period before it.
     - Serious
     - The noise bench closes the loops with the input switch open and takes the rms of each trim current from 1 kHz up. Each loop holds 110, 121 and 113 nA rms of trim current at tt, ss and ff, 25.9, 28.5 and 26.6 fC in a conversion, about as much as the signal path's own 23 to 25 fC. It is added to both figures, twice its variance in the difference.
     - ``make noise``, recorded in ``doc/records.rst``.
   * - DR-39
     - The kit's mismatch model has no position, so a residual row with mismatch cannot see how MA and MB are drawn.
     - Serious
     - gopburst_cal runs cal_residual without mismatch on the drawn loop, closing on the transconductor's schematic with the rectifier pair on X: -0.029, -0.002 and -0.106 uA at tt, ss and ff against 0.3 uA. Each layout script prints the centroid offset of its matched groups; the calibration loop's five groups are at zero. ``make gradient`` applies 1 mV per 100 um of threshold to the extracted loop, and then to the loop and the transconductor, by the drawn position of each device: the residual moves by 0.23 nA (x) and 0.06 nA (y) on the loop alone and by -20 nA (x) and 0.08 nA (y) with the transconductor, of whose devices 35 are not in its layout script's finger list and stay at the centre.
     - ``cal_residual`` (gopburst_cal) at every corner; the layout print; ``make gradient``, recorded in ``doc/records.rst``.
   * - DR-40
     - The start-up figure counted branches within 5 %, which lets the rectifier's rest current be ten times off, and did not judge VREFX within millivolts or VLIFT at all.
     - Serious
     - gopburst_bias runs the drawn bias alone, loaded by the gates that it feeds, from every node at zero, and counts fifteen branch currents within 2 % and VB1, VREFX and VLIFT within 5 mV: 0.323, 0.420 and 0.293 us at tt, ss and ff, VB1 the last. The macro's bias_startup row keeps its definition and now reads the bias's supply current and its eleven lines through probes in the analog top, since the drawn bias's devices are renumbered in its extraction: 0.50, 0.41 and 0.50 us.
     - ``bias_alone_startup`` (gopburst_bias) at every corner; ``bias_startup``.
   * - DR-41
     - With D floating at the close, all of the steering device's channel charge goes to VOUT, so an aim on the step itself would fail although the step is linear.
     - Minor
     - The aim is the step's departure from a straight line through the levels, 0.1 to 1.5 V: 0.018, 0.023 and 0.015 mV at tt, ss and ff, against 1.11, 1.28 and 0.99 mV with the overlapping shifter (CI run of commit 12b603c).
     - ``close_departure`` at every corner.
   * - DR-42
     - A 1 uA limit on switch feedthrough was the whole offset budget.
     - Minor
     - gopburst_switch judges the change of the residual when a 2 Vpp, 12 MHz burst is at the open pins through 200 Ohm per side, against a quiet input: -0.014, -0.034 and -0.007 uA at tt, ss and ff against 0.15 uA. The two sides are mirror images about the centre line, and the crossed couplings (GP to INN, GN to INP) extract at 3 aF.
     - ``switch_isolation`` (gopburst_switch) at every corner.
   * - DR-43
     - The documents gave VOUT's level as the window opens and the accuracy without the period count and calibration history that they hold under.
     - Minor
     - Both statements now name their condition.
     - Documents only.
