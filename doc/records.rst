Recorded runs
=============

These runs are too long for CI or answer a single question, so they are made by their own make targets and recorded here. Each names its command. Unless a line says otherwise, the drawn core (rectifier pair, mirror opamp and resistor ratio) is simulated as extracted by Magic, with capacitance only, and every other block as its schematic. The runs were made with the netlists of commit 4bb31dc.

Accuracy under mismatch
-----------------------

``make accuracy-mismatch`` runs the accuracy bench at tt on five fixed-seed mismatch samples (``signoff sim benches/records.toml accuracy --corner tt``, the row ``accuracy_mismatch``), after the nominal run.

=========== ==============
Run         Accuracy
=========== ==============
nominal     0.106 %
sample 1    0.092 %
sample 2    0.105 %
sample 3    0.108 %
sample 4    0.105 %
sample 5    0.093 %
=========== ==============

Every sample meets the 0.4 % limit and the 0.2 % stretch, and none lies more than 0.014 % from the nominal run.

Trim at the ends of its range
-----------------------------

``make trim-ends`` runs the transconductor's block bench (``ota``) at 2 Vpp with both trim currents forced to 0 and to 30 uA, the two ends of the loops' 15 uA plus or minus 15 uA range, at ff (low resistors, 85 C, 3.6 V) and at the ss_low_rc crossing (slow devices with low resistors, 0 C, 3.0 V). The transconductor's own offset is not calibrated in this bench, so the forced trim leaves about 15 uA of offset at each output. The figure that matters here is the least saturation margin (drain-source voltage less its saturation voltage) of any device in the output branch during the 2 Vpp run, which shows whether a cascode cuts off at the peak. This run is all schematic.

============== ======= =========== ============ ============ =============================
Corner         Trim    Peak        Compression  Compression  Least margin
                       output      loaded       outputs held
============== ======= =========== ============ ============ =============================
ff             0       115.9 uA    -0.213 %     -0.342 %     27 mV (folding node)
ff             30 uA   115.9 uA    -0.225 %     -0.341 %     48 mV (folding node)
ss_low_rc      0       123.8 uA    +1.274 %     -0.330 %     37 mV (folding node)
ss_low_rc      30 uA   123.8 uA    +1.011 %     -0.329 %     55 mV (folding node)
============== ======= =========== ============ ============ =============================

No device leaves saturation at either end of the trim range, so the DR-1 failure (a cascode cut off at the peak) does not occur. The loaded figure at ss_low_rc reaches 1 %, while the same transconductor with its outputs held gives -0.33 %. The forced trim leaves about 15 uA of offset, more than the 12.5 uA peak of the smallest amplitude, which is the likely cause, although this run does not separate the two. In the macro the loops remove that offset before every conversion.

ADC capacitor connected at VALID
--------------------------------

``make adc-precharge`` runs the back-to-back bench at tt with the ADC's 1 pF capacitor connected only while VALID is high (``--at adc_at_valid=1``), which the VOUT port rule forbids. After the 2 Vpp conversion at eight periods the capacitor holds 1.03 V, and when it connects to the following 0.25 Vpp result (0.251 V) VOUT rises by 15.1 mV (valid_read_error_mv), 1.5 % of full scale. With the capacitor connected throughout, as the rule asks, the same bench gives 0 mV.

VCCD ramping after VDDA
-----------------------

``make vccd-ramp`` runs the vccd_ramp bench: VDDA comes up at once, VCCD ramps from 1.0 to 1.1 us with PD held high and every logic input at VSS, and PD is released at 2 us. The current into VDDA (which feeds IREF too) and VCCD is averaged from 0.5 to 1.0 us, while VCCD is absent.

=================== ====================== ===============================
Corner              Current, VCCD absent   READY after the PD release
=================== ====================== ===============================
tt                  0.45 uA                1.68 us
ff, 85 C            0.35 uA                1.68 us
=================== ====================== ===============================

READY stays low through WAKE and CAL in both runs. Before the VCCD sense was added, the same runs drew 776 uA and 1153 uA (see the design notes).

Accuracy at the crossings
-------------------------

The transconductor's block bench shows its largest compression at the ss_hot and ss_low_rc crossings (``doc/crossings.rst``), so the accuracy bench was run there too (``signoff sim benches/records.toml accuracy --corner ss_hot,ss_low_rc``): 0.139 % at ss_hot and 0.123 % at ss_low_rc, against the 0.4 % limit.

Output noise
------------

ngspice has no periodic noise analysis, so the output noise of a conversion is an estimate from ``.noise``. ``make noise`` (``signoff sim benches/records.toml noise --corner tt``) holds the input of the signal path at 12 points spread evenly over one burst period, at 0.25 and at 2 Vpp, with the input switch closed and the mirror's output held at 0.5 V, and runs ``.noise`` of the mirror's output current at each point from 1 kHz to 10 GHz. ``scripts/noise_window.py`` averages the 12 densities as powers, weights them with the four-period window's ``|sin(pi f Tw)/(pi f)|^2``, and divides the rms charge by the charge of a 2 Vpp conversion at the same points, pedestal included. Averaging the powers is exact for white noise whose level follows the burst, and an estimate for flicker noise. The run was made with the netlists of commit 8139633, with the transconductor, the rectifier pair, the mirror opamp and the resistor ratio extracted, and the bias, input switch and calibration loops as schematics.

======================== =============== ===============
Noise counted from       0.25 Vpp        2 Vpp
======================== =============== ===============
1 kHz                    0.137 %         0.138 %
100 kHz                  0.056 %         0.057 %
1 MHz                    0.029 %         0.029 %
======================== =============== ===============

Each figure is the rms of VOUT's change over a four-period window, in % of the 2 Vpp full scale (26.1 pC at these operating points). The output noise density is 25 pA/rtHz at 10 MHz and rises as flicker noise below about 1 MHz. A run with the contribution of each device, at the crest of a 2 Vpp burst, puts two thirds of the output noise power at 10 kHz in the mirror opamp, whose input noise sits across the resistor ratio and is not removed by the calibration loops, and most of the rest in the transconductor. The noise is nearly the same at both amplitudes because the mirror's standing current and the transconductor's bias set it.

The lower bound of 1 kHz is a choice: flicker noise below it changes slower than a servo sector. Each further decade would add about 530 fC² of variance, which raises the 1 kHz figure by about 0.03 %. Three smaller terms are left out of the table: the reset noise of CINT (kT/C on about 25 pF, 13 uV or 0.0013 %), the noise sampled on the 2 pF hold capacitors (about 0.5 nA of trim current, 0.0006 %), and the error amplifiers' noise sampled at the end of IDLE, which the analysis does not include because the loops are held in preset. The calibration also removes the transconductor's noise below about its loop bandwidth from one conversion to the next, which this estimate does not credit, so the 1 kHz figure is high for that part.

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
