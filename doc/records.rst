Recorded runs
=============

These runs are too long for CI or answer a single question, so they are made by their own make targets and recorded here. Each names its command. Unless a section says otherwise, the eight drawn cells (transconductor, rectifier pair, mirror opamp, resistor ratio, integrator, calibration loop, input switch and bias) are simulated as extracted by Magic, with capacitance only, and the level shifters, window shifters, VCCD sense and peak detector as their schematics. The runs were made with the netlists of commit 4889215, whose figures in CI are those of the README.

Accuracy under mismatch
-----------------------

``make accuracy-mismatch`` runs the accuracy bench at tt on five fixed-seed mismatch samples (``signoff sim benches/records.toml accuracy --corner tt``, the row ``accuracy_mismatch``), after the nominal run.

=========== ==============
Run         Accuracy
=========== ==============
nominal     0.0358 %
sample 1    0.0373 %
sample 2    0.0370 %
sample 3    0.0383 %
sample 4    0.0368 %
sample 5    0.0405 %
=========== ==============

Every sample meets the 0.4 % limit and the 0.2 % stretch, and none lies more than 0.005 % from the nominal run. Before the break-before-make close, with five drawn cells, the nominal run gave 0.106 % and the samples 0.092 to 0.108 %.

Trim at the ends of its range
-----------------------------

``make trim-ends`` runs the transconductor's block bench (``ota``) at 2 Vpp with both trim currents forced to 0 and to 30 uA, the two ends of the loops' 15 uA plus or minus 15 uA range, at ff (low resistors, 85 C, 3.6 V) and at the ss_low_rc crossing (slow devices with low resistors, 0 C, 3.0 V). The transconductor's own offset is not calibrated in this bench, so the forced trim leaves about 15 uA of offset at each output. The figure that matters here is the least saturation margin (drain-source voltage less its saturation voltage) of any device in the output branch during the 2 Vpp run, which shows whether a cascode cuts off at the peak. This run is all schematic, since the bench reads the transconductor's devices by name, which only its schematic keeps, so it cannot run on the drawn cells; it was rerun on the netlists of commit 4889215, and the compressions moved by 0.03 % at most against the earlier run.

============== ======= =========== ============ ============ =============================
Corner         Trim    Peak        Compression  Compression  Least margin
                       output      loaded       outputs held
============== ======= =========== ============ ============ =============================
ff             0       116.1 uA    -0.209 %     -0.344 %     27 mV (folding node)
ff             30 uA   116.1 uA    -0.221 %     -0.344 %     48 mV (folding node)
ss_low_rc      0       123.6 uA    +1.263 %     -0.328 %     37 mV (folding node)
ss_low_rc      30 uA   123.7 uA    +0.979 %     -0.327 %     55 mV (folding node)
============== ======= =========== ============ ============ =============================

No device leaves saturation at either end of the trim range, so the DR-1 failure (a cascode cut off at the peak) does not occur. The loaded figure at ss_low_rc reaches 1 %, while the same transconductor with its outputs held gives -0.33 %. The forced trim leaves about 15 uA of offset, more than the 12.5 uA peak of the smallest amplitude, which is the likely cause, although this run does not separate the two. In the macro the loops remove that offset before every conversion.

ADC capacitor connected at VALID
--------------------------------

``make adc-precharge`` runs the back-to-back bench at tt with the ADC's 1 pF capacitor connected only while VALID is high (``--at adc_at_valid=1``), which the VOUT port rule forbids. After the 2 Vpp conversion at eight periods the capacitor holds that result, and when it connects to the following 0.25 Vpp result (0.247 V) VOUT rises by 14.4 mV (valid_read_error_mv), 1.4 % of full scale; with five drawn cells it rose by 15.1 mV. With the capacitor connected throughout, as the rule asks, the same bench gives 0.0006 mV or less in CI.

VCCD ramping after VDDA
-----------------------

``make vccd-ramp`` runs the vccd_ramp bench: VDDA comes up at once, VCCD ramps from 1.0 to 1.1 us with PD held high and every logic input at VSS, and PD is released at 2 us. The current into VDDA (which feeds IREF too) and VCCD is averaged from 0.5 to 1.0 us, while VCCD is absent.

=================== ====================== ===============================
Corner              Current, VCCD absent   READY after the PD release
=================== ====================== ===============================
tt                  0.12 uA                1.68 us
ff, 85 C            0.44 uA                1.68 us
=================== ====================== ===============================

READY stays low through WAKE and CAL in both runs. With five drawn cells the currents were 0.45 and 0.35 uA. Before the VCCD sense was added, the same runs drew 776 uA and 1153 uA (see the design notes).

Accuracy at the crossings
-------------------------

The transconductor's block bench shows its largest compression at the ss_hot and ss_low_rc crossings (``doc/crossings.rst``), so the accuracy bench was run there too (``signoff sim benches/records.toml accuracy --corner ss_hot,ss_low_rc --samples 0``): 0.070 % at ss_hot and 0.078 % at ss_low_rc, against the 0.4 % limit, and 0.139 and 0.123 % with five drawn cells before the break-before-make close.

Output noise
------------

ngspice has no periodic noise analysis, so the output noise of a conversion is an estimate from ``.noise``. ``make noise`` (``signoff sim benches/records.toml noise --corner tt,ss,ff``) holds the input of the signal path at 12 points spread evenly over one burst period, at 0.25 and at 2 Vpp, with the input switch closed and the mirror's output held at 0.5 V, and runs ``.noise`` of the mirror's output current at each point from 1 kHz to 10 GHz. ``scripts/noise_window.py`` averages the 12 densities as powers and weights them with the four-period window's ``|sin(pi f Tw)/(pi f)|^2`` for one conversion, and with ``|sin(pi f Tw)/(pi f)|^2 |1 - exp(-j 2 pi f D)|^2`` for the difference of two conversions D apart, D being eight periods, the shortest START spacing at four periods. Averaging the powers is exact for white noise whose level follows the burst, and an estimate for flicker noise.

The bench then closes both calibration loops as in IDLE, with the input switch open, and takes the rms of each loop's trim current from 1 kHz to 10 GHz. That is the current that the hold capacitor samples as SAMPLE falls and holds through the next conversion, new in every conversion. An offset current at one rectifier input passes for half of each period, so the two loops add (ia + ib)/2 to the mirror's input, times the window, to each conversion, and twice that variance to a difference. Each figure below is the rms of VOUT's change, or of the difference of two changes, in % of the 2 Vpp full scale at the same operating points (26.1, 25.0 and 28.3 pC at tt, ss and ff).

=================================================== ========= ========= =========
Figure                                              tt        ss        ff
=================================================== ========= ========= =========
One conversion, 0.25 Vpp                            0.132 %   0.168 %   0.125 %
One conversion, 2 Vpp                               0.133 %   0.151 %   0.126 %
Difference of two conversions, 0.25 Vpp             0.152 %   0.179 %   0.144 %
Difference of two conversions, 2 Vpp                0.152 %   0.173 %   0.145 %
Trim current held by each loop, rms                 110 nA    121 nA    113 nA
Held charge in one conversion                       25.9 fC   28.5 fC   26.6 fC
Signal path alone, one conversion, 2 Vpp            23.1 fC   24.9 fC   23.8 fC
Signal path alone, difference, 2 Vpp                15.3 fC   15.3 fC   16.0 fC
=================================================== ========= ========= =========

In the signal path alone, the difference removes most of the flicker noise: 15.3 fC against 23.1 fC at tt, where white noise alone would give the square root of two times more in the difference. The held trim noise, at about 110 nA a loop over the loops' noise bandwidth, is as large as the signal path's and doubles in the difference, so the difference reads higher than one conversion. It counts the loops' sampled noise from 1 kHz up, including the transconductor's flicker noise that the loop tracks and that then partly cancels against the same noise in the conversion, so it is high for that part. The single-conversion figure is 0.133 % at tt, against 0.138 % in the earlier run, which had no held term (netlists of commit 8139633): the signal path's part fell from 36 to 23 fC between the two runs, across the mirror opamp's redesign and the drawing of four more cells, and the share of each was not separated.

The reset noise of CINT (kT/C on about 25 pF, 13 uV or 0.0013 %) is left out of the table. In the held-noise run the sample switches are fully on, and the kit gives such a switch negative thermal noise, so that run may read a little low.

Mirror start-up
---------------

``make mirror-start`` (``signoff sim benches/records.toml mirror_start --corner tt,ss,ff``) starts the mirror from bias lines at zero, released over 10 ns, with D on the extracted integrator: into the dump, as at power-up, at the cusp (no input) and at 110 uA, and into every bank at the cusp. The figure is the time from the bias's release until MO's current stays within 1 % of its mean over the last 100 ns of a 1 us run.

============================== ========= ========= =========
Case                           tt        ss        ff
============================== ========= ========= =========
Cusp, into the dump            127 ns    134 ns    121 ns
110 uA, into the dump          108 ns    118 ns    99 ns
Cusp, into every bank          127 ns    134 ns    121 ns
Current at the cusp            10.2 uA   10.1 uA   10.4 uA
============================== ========= ========= =========

The mirror settles in every case well inside WAKE, and it settles to the pedestal at the cusp, so the loop does not start in a wrong state.

Threshold gradient on the calibration loop
------------------------------------------

The kit's mismatch model draws each device's threshold with no position, so ``make gradient`` (``scripts/gradient_record.py``) applies a linear threshold gradient of 1 mV per 100 um, in x and then in y, to the extracted calibration loop alone and then to the loop and the extracted transconductor together, each device by the drawn position of its fingers in its layout script, and reruns cal_residual at tt. A device's shift is the gradient at its fingers' centroid, given as a series gate source. The run without a gradient gives -0.025 uA, where cal_residual in CI gives -0.029 uA at tt; the changes below are against the record's own run.

========================================== ==================
Case                                       Change of residual
========================================== ==================
loop alone, gradient in x                  +0.23 nA
loop alone, gradient in y                  +0.06 nA
loop and transconductor, gradient in x     -20 nA
loop and transconductor, gradient in y     +0.08 nA
1 mV on MA alone, for scale                -9.9 nA
========================================== ==================

The loop's common-centroid groups cancel the gradient to a fraction of a nanoampere. With the transconductor, 35 of its devices are not in its layout script's finger list and stay at the cell's centre, which may account for part of the -20 nA in x; the change is in any case a small part of the 0.3 uA share of the offset budget.

Model linearity against the transistors
---------------------------------------

The ``model_check`` bench runs the detector model at four periods and eight amplitudes with the parameters of its corner, and writes each amplitude's residual from the line fit to ``model_linearity.txt``. The table sets it beside the accuracy bench on transistors, both from the CI run of commit e246fcf (model parameters from block runs on the drawn cells extracted, and the whole analog path with the drawn cells extracted). Each residual is in % of the 2 Vpp output.

========== =========== =========== =========== =========== =========== ===========
Amplitude  Model tt    Transistors Model ss    Transistors Model ff    Transistors
========== =========== =========== =========== =========== =========== ===========
0.25 Vpp   +0.083      +0.068      +0.088      +0.067      +0.089      +0.079
0.50 Vpp   -0.009      -0.014      -0.007      -0.014      -0.013      -0.021
0.75 Vpp   -0.043      -0.037      -0.044      -0.035      -0.047      -0.045
1.00 Vpp   -0.048      -0.038      -0.053      -0.037      -0.050      -0.039
1.25 Vpp   -0.037      -0.023      -0.042      -0.025      -0.035      -0.022
1.50 Vpp   -0.014      -0.002      -0.018      -0.002      -0.010      -0.001
1.75 Vpp   +0.017      +0.016      +0.017      +0.016      +0.019      +0.020
2.00 Vpp   +0.051      +0.029      +0.059      +0.031      +0.048      +0.029
Accuracy   0.131 %     0.105 %     0.141 %     0.104 %     0.138 %     0.123 %
========== =========== =========== =========== =========== =========== ===========

The model's dead charge now grows with the peak current, so it shows the rise at 0.25 Vpp that the transistors show. Its curve has the transistors' shape at every corner but reads about 0.02 % deeper, most of it at 2 Vpp. Probes of the whole path at tt put the excess in the rectifier stage: against the model's rectified current the transistors read 0.13 % low at 0.5 Vpp and 0.09 % high at 2 Vpp. Neither the rect_dead block run nor a run of the transconductor and the pair with stepped amplitudes reproduces it, and the transistors' full scale moves by 0.09 % when calibration runs 60 periods instead of 8, so the rectifier's amplitude dependence also depends on the time since the input was connected. These probes were development runs at tt with the transconductor as its schematic.
