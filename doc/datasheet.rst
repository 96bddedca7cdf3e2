gopburst datasheet
==================

gopburst measures the amplitude of an embedded servo burst for the servo ADC of a hard-disk controller. A degenerated folded-cascode transconductor turns the differential burst into two opposite currents. Each current drives an nMOS-only half-wave rectifier held in weak inversion, which keeps the swing and capacitance at its input small and the dead time at the zero crossing short. The two halves add into one full-wave current, and a resistor-ratio mirror copies it onto a bank of MIM capacitors, which integrate it over four to eight burst periods. VOUT then holds a voltage proportional to the burst amplitude until the next conversion. Two sampled loops null the transconductor's output offsets whenever the integrator is reset, and a sequencer in sky130_fd_sc_hd cells runs power-down, wake, calibration, integration and hold from the burst clock. For bursts of one or two periods a peak-detect mode (MODE high) steers the mirror's output into a resistor, RPK, and a fast one-way detector holds the crest of the full-wave current on VOUT.

The macro is built on SKY130. The analog path uses the 5 V devices nfet_g5v0d10v5 and pfet_g5v0d10v5, res_high_po and cap_mim_m3_1. The logic uses sky130_fd_sc_hd.

Block diagram
-------------

::

    INP ─┬─[input switch]─┐      ┌─ XA ─[half-wave A]─┐
         │  CM tap        ├─[gm]─┤                    ├─ IRECT ─[R-ratio mirror]─ D ─┬─[steer INTEG]─ VOUT (CINT banks)
    INN ─┴─[input switch]─┘   ↑  └─ XB ─[half-wave B]─┘            ↑                 ├─[steer DUMP]── VSS
                          trim A, B ── [cal loop A, B] ── VREFX  [opamp]            └─[steer PEAK]── PR ─ RPK ─ VSS
                                                                                                      │
                                                                    VOUT ─── one-way pMOS ─[peak amp]─┘ ← TRACK
    IREF ─[bias, power-down]── all blocks      CLK, PD, START, MODE ─[sequencer]─[level shifters]── switches

The output after n periods is

   VOUT = (2/π · n · T · Ipk · G + n · T · Iped − 2 · n · Qdead · G) / (Cfixed + (4 + b) · Cbank + Cadc)

where Ipk is the peak transconductor current (105 µA at 2 Vpp at tt, from the model check's block run in the CI run of commit 71b0d1f, extracted transconductor), G the mirror gain, Iped the mirror's standing-current pedestal, Qdead the charge that each rectifier takes from each turn-on, and b the number of banks that BANK selects (n − 4), with the small residual offsets, the step of the steering pair as the window closes and the coupling between banks left out. The full scale, the change of VOUT at 2 Vpp, is therefore close to 1 V at every period count.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDA
     - 3.0 to 3.6 V
   * - VCCD
     - 1.6 to 1.95 V
   * - Temperature
     - 0 to 85 C
   * - Input
     - 0.25 to 2 Vpp differential at 2.1 V common mode, from 200 Ω per side
   * - Burst clock
     - 12 MHz, one rising edge at each upward zero crossing of the burst
   * - IREF
     - 10 µA sourced from VDDA
   * - VOUT load
     - the ADC's 1 pF sample capacitor

The corners of the sign-off are tt (3.3 V, 27 C, VCCD 1.8 V), ss (3.0 V, 0 C, high resistors and capacitors, VCCD 1.6 V) and ff (3.6 V, 85 C, low resistors and capacitors, VCCD 1.95 V).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VCCD
     - supply
     - 1.6 to 1.95 V
     - logic supply
   * - VSS
     - ground
     - 0 V
     - common ground
   * - INP, INN
     - input
     - analog
     - burst input
   * - IREF
     - input
     - analog
     - reference current, high impedance and clamped to VDDA in power-down
   * - CLK
     - input
     - VCCD
     - burst clock
   * - RST_N
     - input
     - VCCD
     - asynchronous reset, active low; the macro is powered down while it is low
   * - PD
     - input
     - VCCD
     - power-down request, active high, acts without a clock
   * - START
     - input
     - VCCD
     - a rising edge starts one conversion when it is taken in IDLE or HOLD
   * - PERIODS[3:0]
     - input
     - VCCD
     - periods to integrate, 4 to 8, other values clamped; in peak mode 1 or 2 (0 and 1 give one period, every other value two)
   * - MODE
     - input
     - VCCD
     - 0 integrate, 1 peak-detect; loaded with PERIODS on the edge that takes START
   * - READY
     - output
     - VCCD
     - woken and calibrated, a START will be accepted
   * - VALID
     - output
     - VCCD
     - VOUT holds a finished conversion
   * - VOUT
     - output
     - analog
     - integrator voltage above VSS, unbuffered

Timing
------

The sequencer counts CLK periods (T = 83.3 ns).

.. list-table::
   :header-rows: 1

   * - Phase
     - Periods
     - Input
     - Calibration loops
     - CINT
     - READY, VALID
   * - OFF
     - while PD or RST_N is asserted
     - open
     - open, preset to zero trim
     - reset
     - 0, 0
   * - WAKE
     - 6
     - open
     - open, preset
     - reset
     - 0, 0
   * - CAL
     - 12
     - open
     - closed
     - reset
     - 1 at its end, 0
   * - IDLE
     - until START is taken, then 1
     - open
     - closed
     - reset
     - 1, 0
   * - ARM
     - 1
     - connected
     - held
     - released, current to the dump
     - 0, 0
   * - INTEGRATE
     - PERIODS
     - connected
     - held
     - integrating
     - 0, 0
   * - HOLD
     - until the next START or PD
     - open
     - held
     - held
     - 1, 1 from its second period

You start a conversion with a rising edge on START. START passes a two-stage synchroniser and an edge detector, so the edge is taken on the second CLK rising edge after the first one that samples START high, and the window opens on the fourth, from IDLE and from HOLD alike. PERIODS must be stable from the START edge until it is taken. It is loaded on the edge that takes START, and sets the window and the banks until the next START is taken. The window is exactly PERIODS·T long. VALID rises one period after the window closes, and a START taken in HOLD clears it. Two START edges must be at least (PERIODS + 4)·T plus the ADC's sampling time apart.

In peak mode the phases up to IDLE are the same, and the conversion differs from ARM on:

.. list-table::
   :header-rows: 1

   * - Phase
     - Periods
     - Input
     - D
     - VOUT
     - READY, VALID
   * - ARM
     - 1
     - connected
     - to PR (PEAK high); the detector's branches on
     - released, TRACK low; bank 0 alone selected
     - 0, 0
   * - TRACK
     - PERIODS (1 or 2)
     - connected
     - to PR
     - follows the crests of PR upward
     - 0, 0
   * - HOLD
     - until the next START or PD
     - open
     - to PR
     - held on bank 0 and the ADC's capacitor
     - 1, 1 from its second period

PEAK rises with ARM and stays high until the next START is taken, and INTEG stays low. D stays on RPK through HOLD rather than going back to the dump, so that the window's close only drops TRACK and two level shifters (PEAK and TRACK) suffice; the plan's phase table sent D to the dump in HOLD. MODE is latched with PERIODS, so either mode may follow the other at the shortest START spacing, and the same START rules hold.

The ADC's sample capacitor must stay connected to VOUT from the START edge until it samples, because the single IDLE period resets it together with CINT. A capacitor that connects at VALID while it still carries the previous result moves VOUT by 14.4 mV after a 2 Vpp burst (b2b bench at tt with the capacitor connected at VALID, recorded outside CI in ``doc/records.rst``).

PD and RST_N put the macro in OFF at once, without a clock, and clear VALID. After their release the macro is ready again within the wake time below.

Performance
-----------

Every figure below comes from the CI run of commit 71b0d1f (``.ci/run`` on a clean clone, ``signoff run`` of each configuration, SIGNOFF PASS on all eight). The macro's rows simulate the eight drawn cells (transconductor, rectifier pair, mirror opamp, resistor ratio, integrator, calibration loop, input switch and bias) as extracted by Magic with their wiring capacitance, and the level shifters, window shifters, VCCD sense and peak detector as their schematics, on transistors in ngspice. signoff still marks these rows as met on the schematic, because those four blocks are not drawn. The drawn cells' own rows simulate those cells as extracted. The model rows come from the detector model, with parameters from block runs at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Accuracy, 0.25 to 2 Vpp, four periods, each conversion after eight periods of CAL, controls from ideal sources
     - 0.4 % max (0.2 % stretch)
     - 0.036 %
     - 0.034 %
     - 0.049 %
     - drawn cells extracted (accuracy)
   * - Full scale, change of VOUT at 2 Vpp, four periods
     - 0.9 to 1.1 V at tt, 0.6 to 1.6 V
     - 0.954 V
     - 0.781 V
     - 1.172 V
     - drawn cells extracted, whole macro (sim)
   * - Residual offset at rectifier input A, mean and 3 sigma of 30 samples
     - within ±1 µA
     - -0.49 to 0.38 µA
     -
     -
     - drawn cells extracted (offset)
   * - Residual offset at rectifier input B, mean and 3 sigma of 30 samples
     - within ±1 µA
     - -0.66 to 0.48 µA
     -
     -
     - drawn cells extracted (offset)
   * - Wake, PD release to READY and both offsets within 1 µA
     - 2 µs max
     - 1.70 µs
     - 1.70 µs
     - 1.70 µs
     - drawn cells extracted, whole macro (wake)
   * - Power-down current, VDDA, VCCD and IREF, worst of 0 C and 85 C
     - 5 µA max
     - 0.59 µA
     - 0.46 µA
     - 0.77 µA
     - drawn cells extracted, whole macro (powerdown)
   * - Active power, both supplies, 3.3 V and 27 C
     - 10 mW max
     - 6.39 mW
     -
     -
     - drawn cells extracted, whole macro (sim)
   * - Mirror loop phase margin, D on the drawn integrator through its steering device into every bank and into bank 0 alone at three currents, and on PR with the peak detector at two, the worst
     - 55 deg min
     - 73.0 deg
     - 77.7 deg
     - 67.5 deg
     - drawn cells extracted, peak detector's schematic (mirror_loop)
   * - Calibration loop phase margin
     - 45 deg min
     - 81.2 deg
     - 51.9 deg
     - 83.9 deg
     - drawn cells extracted (cal_loop)
   * - Bias start-up from all nodes at zero, the bias's supply current, its eleven lines and VB1 within 5 %
     - 1 µs max
     - 0.50 µs
     - 0.41 µs
     - 0.50 µs
     - drawn cells extracted (startup)
   * - Model full scale against transistors
     - within ±2 %
     - +0.37 %
     - +0.45 %
     - +0.64 %
     - model and drawn cells extracted (model_check)
   * - Accuracy for every period count from 4 to 8
     - 0.4 % max (stretch)
     - 0.064 %
     -
     -
     - model (period_sweep)
   * - Sequencer bench failures, RTL and gates
     - 0
     - 0
     -
     -
     - logic in Icarus (sequencer)
   * - Outputs unknown after reset, RTL and gates
     - 0
     - 0
     -
     -
     - logic in Icarus (sequencer)
   * - Worst setup slack, slow and fast libraries, 5 % derate
     - 0 ns min
     - 3.789 ns
     -
     -
     - routed sequencer (flow)
   * - Worst hold slack, slow and fast libraries, 5 % derate
     - 0 ns min
     - 0.147 ns
     -
     -
     - routed sequencer (flow)
   * - Routing violations
     - 0
     - 0
     -
     -
     - routed sequencer (flow)
   * - Accuracy of the rectifier pair alone
     - 0.4 % max
     - 0.098 %
     - 0.077 %
     - 0.126 %
     - extracted rectifier pair (gopburst_rect, rect_accuracy)
   * - Accuracy of the transconductor alone
     - 0.4 % max
     - 0.050 %
     - 0.054 %
     - 0.067 %
     - extracted transconductor (gopburst_ota, ota_accuracy)
   * - Accuracy of the integrator alone, worse of four and eight periods
     - 0.4 % max
     - 0.013 %
     - 0.007 %
     - 0.018 %
     - extracted integrator (gopburst_integ, integ_accuracy)
   * - Residual offset current at the rectifier input after calibration, no mismatch, worse loop
     - within ±0.3 µA
     - -0.029 µA
     - -0.002 µA
     - -0.106 µA
     - extracted calibration loop on the transconductor's schematic (gopburst_cal, cal_residual)
   * - Change of that residual with a 2 Vpp, 12 MHz burst at the open pins, against a quiet input, worse input
     - within ±0.15 µA
     - -0.014 µA
     - -0.034 µA
     - -0.007 µA
     - extracted input switch (gopburst_switch, switch_isolation)
   * - Bias alone from every node at zero: fifteen branch currents within 2 %, VB1, VREFX and VLIFT within 5 mV
     - 1 µs max
     - 0.32 µs
     - 0.42 µs
     - 0.29 µs
     - extracted bias (gopburst_bias, bias_alone_startup)
   * - VALID after the steering switch opens
     - 40 ns min
     - 82.4 ns
     - 81.9 ns
     - 82.6 ns
     - drawn cells extracted, whole macro (sim)
   * - VOUT as the window opens after one IDLE period, against the first window
     - within ±0.5 mV
     - +0.0013 mV
     - -0.0004 mV
     - +0.0025 mV
     - drawn cells extracted, whole macro (b2b)
   * - Offset current at the end of the one IDLE period
     - within ±1 µA
     - -0.059 µA
     - -0.033 µA
     - -0.146 µA
     - drawn cells extracted, whole macro (b2b)
   * - Departure of VOUT's step at the window's close from a straight line through VOUT, 0.1 to 1.5 V
     - 0.1 mV max
     - 0.018 mV
     - 0.023 mV
     - 0.015 mV
     - extracted integrator and mirror, window shifter's schematic (model_check, steer_close)
   * - Largest departure of one bank's capacitance at VOUT from the mean of the eight
     - 1.0 % max
     - 0.64 %
     - 0.55 %
     - 0.69 %
     - extracted integrator (bank_match)
   * - Mirror closed-loop bandwidth with MO on RPK and the peak detector on PR, lower of 23 and 115 µA
     - 100 MHz min
     - 120.0 MHz
     - 113.0 MHz
     - 112.9 MHz
     - drawn cells extracted, peak detector's schematic (mirror_loop)
   * - Model's peak-mode full scale against the analog path, 2 Vpp, PERIODS 1
     - within ±2 %
     - +0.79 %
     - +1.24 %
     - +0.96 %
     - model and drawn cells extracted (model_check)

The last seven rows are the project's own. The power-down figure is the worst of four cases: after a first power-up with CLK running and stopped, after PD in HOLD at the end of a 2 Vpp conversion with CLK running, and after PD in HOLD at the end of a 2 Vpp peak conversion with CLK stopped, where PEAK still holds the peak detector's branches on. At 0 C it is 0.57, 0.43 and 0.76 µA at tt, ss and ff; the peak-mode case is the worst at every corner and temperature, by at most 6 nA. The back-to-back bench runs its conversions at eight periods, so it also gives the full scale at eight periods: 0.992 V at tt, 0.809 V at ss and 1.226 V at ff. At PERIODS 8 VOUT starts each window 1.5 to 2.4 mV below VSS, which is the reset switch's charge injection. At four to seven periods the deselected banks' bottom-plate switches open with the reset, and VOUT starts lower, the more so the fewer the periods. At one PERIODS value the level is the same for every conversion and drops out of the line fit. The first conversion after a wake follows the 12-period CAL and later ones a single IDLE period, so at ss the first reads slightly low against a line through the later ones.

The full scale moves with the resistor and capacitor corners, because the transconductance follows the degeneration resistor and the integrator follows the MIM capacitance. The servo loop uses only the ratio of amplitudes, so the whole range from 0.78 to 1.17 V is usable. The drawn integrator lowered the full scale by about 3.4 % at every corner against the schematic (0.986 V at tt in the CI run of commit 6cb5af9), because Magic extracts about 143 fF between each bank's bottom plate and VOUT, which adds to every bank alike, and the mirror opamp's redesign for the peak mode's bandwidth lowered it by a further 0.6 % at tt (0.953 V in the CI run of commit e246fcf), while the accuracy improved from 0.104 to 0.123 % to 0.074 to 0.102 %. The break-before-make close then took the accuracy to 0.034 to 0.049 % and the full scale at tt to 0.954 V. The accuracy at the crossings of the specification's ranges is 0.070 % at ss_hot and 0.078 % at ss_low_rc (``doc/records.rst``), and five fixed-seed mismatch samples of the accuracy bench at tt gave 0.037 to 0.041 % against 0.036 % without mismatch; both records were rerun on the eight drawn cells, on the netlists of commit 4889215.

The output noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis. ``make noise`` runs ``.noise`` of the signal path at 12 points over one burst period, weights the averaged density with the four-period window for one conversion and, beside the window, with ``|1 - exp(-j 2 pi f D)|^2`` for the difference of two conversions D = 8 periods apart, and adds the trim current that each calibration loop samples in IDLE, found from ``.noise`` with the loops closed and the input open, once to a conversion and twice to a difference. Counted from 1 kHz, in % of the 2 Vpp full scale (``make noise`` at tt, ss and ff on the netlists of commit 4889215, eight drawn cells extracted):

.. list-table::
   :header-rows: 1

   * - rms
     - tt
     - ss
     - ff
   * - One conversion, 0.25 Vpp
     - 0.132 %
     - 0.168 %
     - 0.125 %
   * - One conversion, 2 Vpp
     - 0.133 %
     - 0.151 %
     - 0.126 %
   * - Difference of two conversions, 0.25 Vpp
     - 0.152 %
     - 0.179 %
     - 0.144 %
   * - Difference of two conversions, 2 Vpp
     - 0.152 %
     - 0.173 %
     - 0.145 %

The difference removes most of the signal path's flicker noise, but the held trim noise (110 to 121 nA rms a loop) is about as large as the signal path's in one conversion and doubles in the difference. ``doc/records.rst`` gives the method, the parts and the terms left out.

Eleven planted faults were each caught in the same CI run. A rectifier pair whose XA riser lands on an XB strip is refused by LVS, and so are a transconductor whose degeneration unit B2 lands on the srca line, an integrator whose VOUT line stops one column short and an input switch whose GP track is drawn onto the INP riser. A Miller capacitor of 4 µm by 4 µm in the mirror opamp takes mirror_pm to 5.4 to 10.6 deg. One unit of bank 3 drawn and entered on bank 4, in the layout and the schematic alike, reads 25.0 % off the mean bank in bank_match. A met5 plate over the calibration loop's hold capacitor, fed from SAMPLEB, passes DRC and LVS and takes cal_residual to -1.02 to -1.34 µA, and the bias's RSH drawn 0.35 µm wide, which LVS does not compare, leaves VB1 moving at the end of bias_alone_startup's 3 µs run at tt and ss. An inverted START edge detector gives 451 failures in the sequencer bench, and MODE loaded on the edge into ARM instead of the edge that takes START gives 258. A peak detector whose output can also sink, through an nMOS copy of M1's current on VOUT, takes the detector's hold to −6.5 to −18.1 mV (peak_hold).

Peak-detect mode
~~~~~~~~~~~~~~~~

The peak rows are the project's own, judged in the same configuration and CI run on the same cells, with gb_peak as its schematic. peak_sim runs one peak conversion of the whole macro at 2 Vpp and one period, peak_accuracy the analog path through its level shifters at eight amplitudes at one period and then at two, mode_memory four conversions of the whole macro at the shortest spacing (integrate 0.25 Vpp, integrate 2 Vpp, peak 0.25 Vpp, integrate 2 Vpp), and the peak bench the detector alone, with PR driven as the mirror drives it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Peak accuracy, 0.25 to 2 Vpp at 12 MHz, worse of PERIODS 1 and 2
     - 1.0 % max
     - 0.543 %
     - 0.324 %
     - 0.537 %
     - drawn cells extracted (peak_accuracy)
   * - Peak full scale, change of VOUT from its reset level to VALID, 2 Vpp, PERIODS 1
     - 0.6 to 1.6 V
     - 0.968 V
     - 0.974 V
     - 0.952 V
     - drawn cells extracted, whole macro (peak_sim)
   * - Droop of the held peak from VALID to 1 µs after it, 2 Vpp
     - within ±1 mV
     - −0.29 mV
     - −0.23 mV
     - −0.69 mV
     - drawn cells extracted, whole macro (peak_sim)
   * - Integrate conversion at 2 Vpp after a peak conversion at 0.25 Vpp, against one after an integrate conversion
     - within ±0.5 mV
     - −0.21 mV
     - +0.14 mV
     - −0.27 mV
     - drawn cells extracted, whole macro (mode_memory)
   * - Power in peak mode, both supplies, from READY to 1 µs of hold, 3.3 V and 27 C
     - 10 mW max
     - 7.31 mW
     -
     -
     - drawn cells extracted, whole macro (peak_sim)
   * - Static gain of the detector's amplifier, on a slow ramp
     - 300 min
     - 780
     - 1101
     - 379
     - gb_peak schematic (peak)
   * - Detector alone, change of the held VOUT in 1 µs of HOLD with PR at the pedestal
     - within ±1 mV
     - −0.31 mV
     - −0.25 mV
     - −0.47 mV
     - gb_peak schematic (peak)

The peak full scale moves little with the corners (0.953 to 0.974 V against 0.781 to 1.172 V in integrate mode), since it is RPK times the crest current, and RPK is a res_high_po like the transconductor's degeneration. The peak power is 7.38 mW at tt against 6.39 mW in integrate mode, because the detector's 240 µA tail runs from ARM to the next START. The droop at ff is mostly the deselected banks' bottom plates, which float near VOUT and leak through their off switches; the ADC's capacitor and bank 0 hold the crest.

The transconductor compresses 0.184 % at 2 Vpp at the crest, which peak mode holds, and 0.163 % over the rectified period, which the integrator sums (ota bench at tt on the schematic, run of commit 12b603c). The linearity of peak mode is set by its two smallest amplitudes: against the line through all eight, the held crest reads 0.10 to 0.21 % of full scale high at 0.25 Vpp and 0.18 to 0.34 % low at 0.5 Vpp, at every corner and both period counts, and within 0.14 % from 0.75 Vpp up, while integrate mode stays within 0.025 % (figure below). The cause of that bend is not traced yet. As TRACK rises, VOUT steps up within a few nanoseconds, to 0.15 V at 0.25 Vpp and 0.34 V at 2 Vpp at tt, before it follows the crests; in the peak_accuracy runs of the CI run of commit 12b603c the step stayed below the first crest at every amplitude and corner, by 27 mV at the least (0.25 Vpp at ff).

Detector model
--------------

The detector model, ``model/gb_detector_model.sv``, is a timed real-number model in SystemVerilog. It takes the burst as a real input and the sequencer's PWRON, CONN, RESET, INTEG and BANK, and it integrates the charge of each step exactly, so the window is as long as INTEG is high. Each side draws ±gm·v·(1 − k·v²) less its residual offset from its rectifier. Each rectifier passes the positive part after it has taken its dead charge at the turn-on, q0 + kq·ln(Ipk/Ipk0), where Ipk is the peak of the lobe that the same side dumped just before. The mirror scales the sum and adds its pedestal, and CINT integrates it, is reset through the reset switch or droops by its leakage in hold. As INTEG falls, VOUT takes the steering device's channel charge, fitted as a cubic in VOUT, though it is linear within 0.03 mV since the window shifter closes break-before-make. CINT counts the selected banks from BANK, and adds the coupling between the selected and deselected banks' bottom plates. VOUT never exceeds the output ceiling. In peak mode, with PEAK high, the mirror's output current i sets a target Vpk0 + Rpk·i, and while TRACK is high VOUT rises toward it, when it is above VOUT, with the tracking time constant τpk; it never falls there. PEAK leaves bank 0 alone on VOUT and takes no closing step, since the window's close hands nothing over in that mode.

Every parameter comes from block runs that the ``model_check`` bench makes at the same corner on the cells as CI simulates them (the eight drawn cells extracted). The bench then runs one conversion at 2 Vpp and four periods and one peak conversion at 2 Vpp and one period on the model with the sequencer's RTL in Icarus, and the same two on the transistors of the analog path, and compares the full scales. In peak mode both are read from the reset level, since the held crest does not depend on where VOUT starts in ARM. It also runs the model at eight amplitudes and prints its accuracy. The figures below come from the CI run of commit 71b0d1f.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
     - ss
     - ff
   * - gm, per output (µA/V)
     - transconductor from the pins through the input switch, AC at 12 MHz with its outputs held
     - 105.3
     - 95.2
     - 116.9
   * - Compression k (1/V²)
     - the same, static sweep of ±1 V
     - 0.00192
     - 0.00112
     - 0.00279
   * - Residual offset into X (nA)
     - transconductor, rectifier and both loops through 12 periods of CAL, then held
     - −52.6
     - −13.0
     - −142.0
   * - Dead charge q0 at the full-scale peak Ipk0 (fC)
     - rectifier pair with its error amplifiers, driven by sine currents at an eighth, a quarter, a half and all of the full-scale peak, with the transconductor's output capacitance and conductance
     - 22.2
     - 26.0
     - 27.3
   * - Dead charge growth kq (fC per natural log of Ipk)
     - the same, fitted over the four peaks
     - 5.03
     - 4.36
     - 6.76
   * - Mirror gain
     - mirror through the steering switch, VOUT held at 0.5 V
     - 0.99947
     - 0.99960
     - 0.99913
   * - Pedestal (µA)
     - the same, no rectified current
     - 10.74
     - 10.47
     - 11.26
   * - CINT bank (pF)
     - integrator, AC at VOUT with every bank on and every bank off
     - 6.211
     - 6.967
     - 5.500
   * - CINT fixed, the mirror's output included (pF)
     - the same, and the mirror's capacitance at D
     - 0.917
     - 0.916
     - 0.885
   * - Coupling of selected to deselected banks at four banks (fF)
     - integrator, AC at VOUT with each count's banks and their complement
     - 54.7
     - 55.0
     - 54.6
   * - Closing step at VOUT = 1 V (fC)
     - INTEG window shifter, mirror and integrator, the window closed at eight levels of VOUT from 0.1 to 1.5 V, fitted with a cubic
     - −26
     - −17
     - −33
   * - Output ceiling (V)
     - mirror through the steering switch at 80 µA, where the output falls by 1 %
     - 1.947
     - 1.608
     - 2.305
   * - Reset switch (Ω)
     - integrator at 0.1 V
     - 55.1
     - 56.6
     - 59.5
   * - Hold leakage (pA)
     - integrator at 1 V
     - 21.3
     - 5.7
     - 1124
   * - Peak detector's gain Rpk (Ω)
     - mirror, integrator with D on PR and bank 0 alone, and peak detector, six input levels from 5 to 105 µA, each reached by a 100 ns ramp, fitted with a line against the mirror's output
     - 8471
     - 9439
     - 7514
   * - Peak detector's offset Vpk0 (mV)
     - the same
     - −1.2
     - −6.9
     - +9.1
   * - Tracking time constant τpk (ns)
     - the same, a last 10 µA step: VOUT's lag behind PR at 63 % of the step
     - 2.25
     - 1.98
     - 3.00

.. list-table::
   :header-rows: 1

   * - Full scale at 2 Vpp, four periods
     - tt
     - ss
     - ff
   * - Model
     - 0.9587 V
     - 0.7859 V
     - 1.1814 V
   * - Transistors (analog path, drawn cells extracted)
     - 0.9552 V
     - 0.7824 V
     - 1.1739 V
   * - Model against transistors (within ±2 %)
     - +0.37 %
     - +0.45 %
     - +0.64 %
   * - Peak mode, 2 Vpp, PERIODS 1: model
     - 0.9759 V
     - 0.9860 V
     - 0.9620 V
   * - Peak mode: transistors (analog path, drawn cells extracted)
     - 0.9683 V
     - 0.9740 V
     - 0.9528 V
   * - Peak mode: model against transistors (within ±2 %)
     - +0.79 %
     - +1.24 %
     - +0.96 %

Before the closing step, the mirror's capacitance at D and the bank coupling were taken in, the model read 0.81 to 1.00 % high at every corner (CI run of commit 6cb5af9). The closing step was the largest of the three: the INTEG shifter's complementary output rose about 0.18 ns before the true output fell, so for that moment the dump device pulled D to VSS while the steering device still joined it to VOUT, and VOUT lost 1.5 mV at 0.11 V and 5.8 mV at 1.1 V (steer_close block run at tt in the CI run of commit 12b603c). The window shifter now opens the steering device first, and the step that is left, -1.45 mV at 0.11 V to -0.73 mV at 1.51 V at tt, is the steering device's channel charge.

In integrate mode the model reads 0.37 to 0.64 % high, against 0.49 to 0.72 % with the overlapping shifter (CI run of commit 12b603c) and 0.00 to 0.14 % before the mirror opamp's redesign for the peak mode (CI run of commit e246fcf). The part that came with the redesign (+0.54 % at tt in a model_check run with the new opamp and the old integrator) is not traced yet. In peak mode the model reads 0.79 to 1.24 % high: it leaves out the mirror's own bandwidth, which lowers a crest a little, and the step that VOUT takes as TRACK falls and the input pair's tail swings down with PR.

The model's accuracy at four periods and eight amplitudes is 0.061 % at tt, 0.067 % at ss and 0.069 % at ff, against 0.036, 0.034 and 0.049 % on the transistors' accuracy bench in the same CI run. Like the transistors, the model rises at 0.25 Vpp (+0.038 % of full scale at tt, against +0.015 %). The model's peak mode has no amplitude dependence beyond the transconductor's compression and the rectifier's dead charge, so it does not show the transistors' bend at 0.25 and 0.5 Vpp.

``make sweep-periods`` runs the model at every period count from 4 to 8 and at 15 amplitudes from 0.25 to 2 Vpp, with the parameters of each corner, and writes the record to ``build/sweep_periods.txt``. In its run on commit 12b603c the worst accuracy was 0.123 % at tt, 0.132 % at ss and 0.132 % at ff, each at four periods, falling to 0.097, 0.105 and 0.105 % at eight, against the 0.4 % stretch row. The ``period_sweep`` bench of the CI run of the same commit gave the same 0.123 % at tt. The full scale rose from 0.952 V at four periods to 0.993 V at eight at tt (0.781 to 0.811 V at ss, 1.174 to 1.228 V at ff), because the fixed capacitance and the ADC's capacitor do not scale with the banks.

Sequencer
---------

The sequencer, ``rtl/gb_sequencer.sv``, is synthesised by Yosys onto sky130_fd_sc_hd. Its netlist is simulated on the kit's cell transistors in every macro bench, with the analog blocks.

The ``sequencer`` bench runs the sequencer with the detector model on its outputs in Icarus, once on the RTL and once on the synthesised gates with unit delays. It checks every phase and its length, the START latency from IDLE and from HOLD, START ignored while READY is low and in ARM and INTEGRATE, PERIODS clamped and latched on the edge that takes START, PD and RST_N in every phase (mid-integration included) with CLK running and stopped, back-to-back conversions at the shortest START spacing, and the model's VOUT of 13 conversions against the closed form above within 0.01 %. Its reset test counts every output that is unknown at any check after RST_N is asserted. It also runs both modes: peak conversions at one and two periods, the PERIODS clamp in peak mode, mode changes between conversions, PD and RST_N in every peak-mode phase, and the model's held crest. In the CI run of commit 71b0d1f it passed 443 checks on RTL and 443 on gates, with no failure and no unknown output.

The kit's stock OpenROAD flow (sky130hd) takes the sequencer from its RTL to a routed block with ``make flow``. MODE has the same input delay as PERIODS in its constraints. The routed block is timed at the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) libraries, one at a time, with its extracted parasitics and a 5 % derate. These figures come from the same CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Worst setup slack
     - 3.789 ns
     - 4.571 ns
     - 0 ns min
   * - Worst hold slack
     - 0.721 ns
     - 0.147 ns
     - 0 ns min
   * - Routing violations
     - 0
     -
     - 0 max

The routed block has 187 cells without fill and taps, 2053 µm² of cells, on a die of 74.9 µm by 74.9 µm. The worst setup path is the 5 ns bound from RST_N to the release synchroniser, and the worst hold path runs from the PERIODS input to the held period count, at the fast library.

Area
----

The drawn cells are measured from their layouts in the CI run of commit 71b0d1f. The level shifters, window shifters, VCCD sense and peak detector are not drawn yet, so the macro's area is an estimate by ``scripts/area_estimate.py`` from the netlists of the same commit, run with the eight drawn areas and the sequencer's die. For the undrawn blocks, the sum of every transistor's and resistor's W·L (1,322 µm² over all instances) is multiplied by 4.02, the mean ratio of drawn area to device area in the eight drawn cells (0.79 for the calibration loop, whose hold capacitor sits over its resistors, to 7.60); they have no MIM capacitors. The sequencer takes the die of its routed block. 30 % is then added for the routing and guard rings between blocks.

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - gb_ota
     - 19,055 µm² (2,514 fF of wiring)
     - drawn, CI run
   * - gb_rect_pair
     - 197 µm² (19.1 fF of wiring)
     - drawn, CI run
   * - gb_mirror_res
     - 455 µm² (8.2 fF of wiring)
     - drawn, CI run
   * - gb_mirror_opamp
     - 2,738 µm² (306.7 fF of wiring)
     - drawn, CI run
   * - gb_integrator
     - 67,589 µm² (2,138 fF of wiring)
     - drawn, CI run
   * - gb_cal_loop, one a loop
     - 1,979 µm² (272.9 fF of wiring)
     - drawn, CI run
   * - gb_input_switch
     - 832 µm² (67.8 fF of wiring)
     - drawn, CI run
   * - gb_bias
     - 9,777 µm² (1,094 fF of wiring)
     - drawn, CI run
   * - Transistors and resistors of the other blocks
     - about 5,300 µm²
     - estimate
   * - Sequencer
     - 5,613 µm² (74.9 µm by 74.9 µm)
     - routed by the stock flow, CI run
   * - Whole macro, with 30 % for routing
     - about 0.148 mm²
     - estimate

The estimate was 0.150 mm² with five drawn cells (CI run of commit 12b603c): the drawn bias, calibration loop and input switch are smaller than the factor of 4.18 gave for them, while the estimate of the peak detector, shifters and VCCD sense moved with the new factor. It rose from 0.143 mm² (CI run of commit e246fcf) with the peak detector and the larger sequencer, and from 0.107 mm² before that (CI run of commit 6cb5af9) mostly because the drawn integrator, with its ring of 28 dummy units, is 2.3 times the 29,000 µm² that its bare MIM area gave.

Plots
-----

.. figure:: accuracy_linearity.png

   Linearity of the whole analog path at tt, ss and ff, from the accuracy bench of the CI run of commit 71b0d1f (drawn cells extracted).

.. figure:: linearity_both_modes.png

   Linearity in integrate mode (four periods) and in peak mode (one and two periods) at tt, ss and ff, from the accuracy and peak_accuracy benches of the same CI run (drawn cells extracted).

.. figure:: peak_conversion.png

   One peak conversion at 0.25 Vpp and one at 2 Vpp, one period each, at tt: PR, VOUT and the window, from the peak_accuracy bench of the same CI run (analog path through its level shifters, drawn cells extracted).

.. figure:: sim_waveform.png

   One conversion of the whole macro at 2 Vpp and tt: wake, calibration, four periods and hold, from the sim bench of the same CI run (drawn cells extracted, sequencer on its cell transistors).

.. figure:: mirror_loop_bode.png

   Loop gain of the mirror opamp at tt, loaded by MO and the extracted integrator through its steering device at the cusp, at mid-scale and at the top of the range, into every bank and into bank 0 alone, and by MO, RPK and the peak detector on PR at the peak mode's 23 and 115 µA, from the mirror_loop bench of gopburst_mirror in the same CI run (extracted opamp, ratio and integrator, the peak detector's schematic).

.. figure:: period_sweep.png

   Linearity of the detector model at every period count and corner, from ``make sweep-periods`` on commit 12b603c (model, parameters from block runs on the drawn cells extracted).

.. figure:: drawn_core.png

   The drawn cells, written by ``make core-plot`` from ``layout/gb_core.py``: from the left, the bias, the input switch, the calibration loop, the rectifier pair, the resistor ratio, the mirror opamp, the transconductor and the integrator.

The plots are written by ``scripts/plot_results.py`` from the run folders of CI and the record of ``make sweep-periods``, and by ``layout/plot_core.py``.
