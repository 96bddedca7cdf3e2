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
