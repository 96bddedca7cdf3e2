# gopburst

gopburst is the servo-burst amplitude detector hard macro of a hard-disk controller, on SKY130. It turns the differential burst into two opposite currents in a degenerated folded-cascode transconductor, rectifies each in an nMOS-only half-wave cell held in weak inversion, and copies the summed full-wave current through a resistor-ratio mirror onto a MIM integrator. After four (up to eight) burst periods VOUT holds a voltage proportional to the burst amplitude for the servo ADC. In peak mode (MODE high) a conversion of one or two periods instead steers the mirror's output into a resistor, RPK, and a fast detector holds the crest of the full-wave current on VOUT. Two sampled loops null the transconductor's output offsets while the integrator is reset, and a sequencer in sky130_fd_sc_hd cells runs power-down, wake, calibration, integration and hold from the burst clock.

The analog path uses the 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) at 3.0 to 3.6 V, res_high_po and cap_mim_m3_1. The logic runs at 1.6 to 1.95 V.

```
 INP ─┬─[input switch]─┐      ┌─ XA ─[half-wave A]─┐
      │  CM tap        ├─[gm]─┤                    ├─ IRECT ─[R-ratio mirror]─ D ─┬─[steer INTEG]─ VOUT (CINT banks)
 INN ─┴─[input switch]─┘   ↑  └─ XB ─[half-wave B]─┘            ↑                 ├─[steer DUMP]── VSS
                       trim A, B ── [cal loop A, B] ── VREFX  [opamp]            └─[steer PEAK]── PR ─ RPK ─ VSS
                                                                                                   │
                                                                 VOUT ─── one-way pMOS ─[peak amp]─┘ ← TRACK
 IREF ─[bias, power-down]── all blocks      CLK, PD, START, MODE ─[sequencer]─[level shifters]── switches
```

The integrated output is Vout = (2/π)·n·T·Ipk/CINT plus the mirror's standing-current pedestal, where Ipk is the peak rectified current (100 µA at 2 Vpp) and n the number of periods. CINT is switched in banks of 6.1 pF with n, so the full scale is about 1 V for every period count.

## Results

The macro's rows are judged by `signoff run signoff/gopburst.toml` on the eight drawn cells (transconductor, rectifier pair, mirror opamp, resistor ratio, integrator, calibration loop, input switch and bias) as extracted by Magic (capacitance only), with the level shifters, window shifters, VCCD sense and peak detector as their schematics, simulated in ngspice on the kit's models. signoff still marks these rows as met on the schematic, because those four blocks are not drawn. The figures below come from `.ci/run` on a clean clone of commit 71b0d1f (SIGNOFF PASS on all eight configurations, 40 min), at tt (3.3 V, 27 C), ss (3.0 V, 0 C, high R and C, VCCD 1.6 V) and ff (3.6 V, 85 C, low R and C, VCCD 1.95 V).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Accuracy, 0.25 to 2 Vpp, four periods, each conversion after eight periods of CAL, controls from ideal sources | 0.4 % max (0.2 % stretch) | 0.036 % | 0.034 % | 0.049 % | accuracy |
| Full scale, change of VOUT at 2 Vpp | 0.9 to 1.1 V at tt, 0.6 to 1.6 V | 0.954 V | 0.781 V | 1.172 V | sim |
| Residual offset at rectifier input A, mean and 3 sigma of 30 samples | within 1 uA | -0.49 to 0.38 uA | | | offset |
| Residual offset at rectifier input B, mean and 3 sigma of 30 samples | within 1 uA | -0.66 to 0.48 uA | | | offset |
| Wake, PD release to READY and both offsets within 1 uA | 2 us max | 1.70 us | 1.70 us | 1.70 us | wake |
| Power-down current, VDDA, VCCD and IREF | 5 uA max | 0.59 uA at 85 C | 0.46 uA at 85 C | 0.77 uA at 85 C | powerdown |
| Active power, both supplies | 10 mW max | 6.39 mW | | | sim |
| Mirror loop phase margin into every bank, bank 0 alone and PR, worst of 0, 50 and 110 uA and the two peak-mode currents | 55 deg min | 73.0 deg | 77.7 deg | 67.5 deg | mirror_loop |
| Calibration loop phase margin | 45 deg min | 81.2 deg | 51.9 deg | 83.9 deg | cal_loop |
| Bias start-up from all nodes at zero, the bias's supply current, its eleven lines and VB1 within 5 % | 1 us max | 0.50 us | 0.41 us | 0.50 us | startup |
| Model full scale against transistors, 2 Vpp, four periods (model and drawn cells extracted) | within 2 % | +0.37 % | +0.45 % | +0.64 % | model_check |
| Accuracy for every period count from 4 to 8, on the model | 0.4 % max (stretch) | 0.064 % | | | period_sweep |
| Sequencer bench failures and outputs unknown after reset, RTL and gates | 0 | 0 and 0 | | | sequencer |
| Routed sequencer: worst setup and hold slack at the slow and fast libraries with a 5 % derate, routing violations | 0 ns min, 0 ns min, 0 | 3.789 ns, 0.147 ns, 0 | | | flow |
| VALID after the steering switch opens | 40 ns min | 82.4 ns | 81.9 ns | 82.6 ns | sim |
| VOUT as the window opens after one IDLE period, against the first window | within 0.5 mV | +0.0013 mV | -0.0004 mV | +0.0025 mV | b2b |
| Offset current at the end of the one IDLE period | within 1 uA | -0.059 uA | -0.033 uA | -0.146 uA | b2b |
| Departure of VOUT's step at the window's close from a straight line through VOUT, 0.1 to 1.5 V | 0.1 mV max | 0.018 mV | 0.023 mV | 0.015 mV | model_check |
| Largest departure of one bank's capacitance at VOUT from the mean of the eight, extracted integrator | 1.0 % max | 0.64 % | 0.55 % | 0.69 % | bank_match |
| Mirror closed-loop bandwidth with MO on RPK and the peak detector on PR, lower of 23 and 115 uA | 100 MHz min | 120.0 MHz | 113.0 MHz | 112.9 MHz | mirror_loop |
| Model's peak-mode full scale against the analog path, 2 Vpp, PERIODS 1 | within 2 % | +0.79 % | +1.24 % | +0.96 % | model_check |

The window now closes break-before-make (see Window hand-over below), which took the accuracy from 0.081, 0.074 and 0.102 % in the CI run of commit 12b603c to 0.036, 0.034 and 0.049 %, and the full scale at tt from 0.947 to 0.954 V. The back-to-back bench runs its conversions at eight periods, so it also gives the full scale at eight periods at 2 Vpp: 0.992 V at tt, 0.809 V at ss and 1.226 V at ff. At PERIODS 8 VOUT starts each window 1.5 to 2.4 mV below VSS, the reset switch's charge injection. At four to seven periods the deselected banks' bottom-plate switches open with the reset, and VOUT starts lower, the more so the fewer the periods. At one PERIODS value the level is the same for every conversion and drops out of the line fit. The first conversion after a wake follows the 12-period CAL and later ones a single IDLE period, so at ss the first reads slightly low against a line through the later ones.

The model reads 0.37 to 0.64 % above the transistors in integrate mode. Before the break-before-make close it read 0.49 to 0.72 % (CI run of commit 12b603c), and 0.00 to 0.14 % before the mirror opamp's redesign (CI run of commit e246fcf); the part that came with the redesign is not traced yet, and the model takes every block figure, the mirror's gain and pedestal included, from block runs at DC or at a single frequency. In peak mode the model reads 0.79 to 1.24 % high: it leaves out the step that VOUT takes as the window closes and the input pair's tail swings down, and the mirror's own bandwidth.

The power-down figure is the worst of four cases (first power-up, with CLK running and stopped, and after a 2 Vpp conversion with CLK running, and after a 2 Vpp peak conversion with CLK stopped in HOLD, where PEAK still holds the detector's branches on) and of 0 C and 85 C at each corner. The start-up is counted from PWRON rising, with every node at zero when the supplies ramp; the error amplifiers' tail lines (IB7 and IB9) settle last, as their loops close at the start of CAL. The last seven rows are the project's own. The back-to-back rows are VOUT as the window opens after the one IDLE period, against the first window after a long reset, and the offset current at the end of that IDLE period. bank_match runs the extracted integrator alone; banks 0 and 7 add 0.9 % less capacitance than banks 1 and 2, a cause in the drawing not traced yet, while at four periods banks 0 to 3 together are within 0.02 % of four mean banks. The sequencer and flow rows run once, since no corner bears on logic in Icarus and the flow times the slow and fast libraries itself.

### Peak-detect mode

The peak rows are the project's own and run in the same configuration and CI run, on the same cells, with gb_peak as its schematic. peak_fullscale, peak_droop and peak_power come from one peak conversion of the whole macro at 2 Vpp and one period (peak_sim), peak_accuracy from the analog path through its level shifters at eight amplitudes at one period and then at two (peak_accuracy), mode_memory from four conversions of the whole macro at the shortest spacing, and the last two rows from the peak detector alone, fed with the mirror's output shape at PR (peak).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Peak accuracy, 0.25 to 2 Vpp at 12 MHz, worse of PERIODS 1 and 2 | 1.0 % max | 0.502 % | 0.289 % | 0.510 % | peak_accuracy |
| Peak full scale, change of VOUT from its reset level to VALID, 2 Vpp, PERIODS 1 | 0.6 to 1.6 V | 0.969 V | 0.974 V | 0.953 V | peak_sim |
| Droop of the held peak from VALID to 1 us after it, 2 Vpp | within 1 mV | -0.29 mV | -0.23 mV | -0.69 mV | peak_sim |
| Integrate conversion at 2 Vpp after a peak conversion at 0.25 Vpp, against one after an integrate conversion, shortest spacing | within 0.5 mV | -0.22 mV | -0.20 mV | -0.32 mV | mode_memory |
| Power in peak mode, both supplies, from READY to 1 us of hold | 10 mW max | 7.38 mW | | | peak_sim |
| Static gain of the detector's amplifier on a slow ramp | 300 min | 780 | 1101 | 379 | peak |
| Detector alone: change of the held VOUT in 1 us of HOLD, PR at the pedestal | within 1 mV | -0.31 mV | -0.25 mV | -0.47 mV | peak |

The peak full scale hardly moves with the corners (0.953 to 0.974 V), since it is RPK times the crest current and RPK follows the same resistor corner as the transconductor's degeneration, against 0.781 to 1.172 V in integrate mode, where the MIM capacitance moves independently. The peak power is 7.38 mW at tt against 6.39 mW in integrate mode, since the detector's 240 uA tail runs from ARM to the next START.

![Linearity in both modes at tt, ss and ff](doc/linearity_both_modes.png)

The peak mode's linearity is set by its two smallest amplitudes: against the line through all eight, the held crest reads 0.10 to 0.21 % of full scale high at 0.25 Vpp and 0.18 to 0.34 % low at 0.5 Vpp, at every corner and at both period counts, and within 0.14 % from 0.75 Vpp up. Integrate mode stays within 0.025 % (the accuracy and peak_accuracy benches of the same CI run, drawn cells extracted). The cause of the bend at the two smallest crests is not traced yet.

![One peak conversion at 0.25 and at 2 Vpp](doc/peak_conversion.png)

As TRACK rises, VOUT steps up within a few nanoseconds, to 0.15 V at 0.25 Vpp and 0.34 V at 2 Vpp at tt, before it follows the crests. In the peak_accuracy runs of the CI run of commit 12b603c the step stayed below the first crest at every amplitude and corner, by 27 mV at the least (0.25 Vpp at ff). After the window PR falls to the pedestal, as the input opens, and the held crest stays.

### Window hand-over

D is steered to exactly one of VOUT, the dump or PR, and the window's close is break-before-make: INTEG and PEAK reach the steering devices through window shifters (`gb_window_shifter`), whose complement output is NOR(out, nb) and so rises only once the true output has fallen. The steering device opens 101, 134 and 82 ps before the dump device starts to close at tt, ss and ff (from the true output falling through 1.0 V to the complement rising through 0.7 V, steer_close deck on the schematic shifter), and D floats meanwhile on the mirror's output and the switches' junctions: with VOUT at 0.1 V it peaks at 0.113, 0.111 and 0.116 V before the dump takes it. The steering device's channel charge then goes to VOUT alone, a step that is linear in VOUT:

| | tt | ss | ff |
|---|---|---|---|
| Step at 0.1 V and at 1.5 V, overlapping shifter (CI run of commit 12b603c) | -1.49 and -5.56 mV | -1.34 and -4.99 mV | -1.69 and -6.30 mV |
| Departure from a straight line, overlapping shifter | 1.11 mV | 1.28 mV | 0.99 mV |
| Step at 0.1 V and at 1.5 V, break-before-make | -1.45 and -0.73 mV | -1.00 and -0.40 mV | -1.95 and -1.12 mV |
| Departure from a straight line, break-before-make (close_departure) | 0.018 mV | 0.023 mV | 0.015 mV |

The steps come from the steer_close block run of the model check, on the extracted integrator and mirror with four banks and the ADC's capacitor, at eight levels from 0.1 to 1.5 V; the break-before-make rows are from the CI run of commit 71b0d1f. The model takes its closing step from the same run. model_agreement was +0.49, +0.51 and +0.72 % before the change and is +0.37, +0.45 and +0.64 % after it. The window's opening may overlap, since VOUT has just left reset then.

### Output noise

The servo reads the difference of two bursts about one conversion cycle apart, so the noise is given for one conversion and for the difference of two conversions eight periods apart, the shortest START spacing at four periods. Both are estimates from `.noise` of the signal path at 12 points of the burst, counted from 1 kHz, with the trim current that each calibration loop samples onto its hold capacitor in IDLE added, once to a conversion and twice to a difference (`make noise` on the netlists of commit 4889215, eight drawn cells extracted; see `doc/records.rst`).

| rms, % of the 2 Vpp full scale | tt | ss | ff |
|---|---|---|---|
| One conversion, 0.25 Vpp | 0.132 % | 0.168 % | 0.125 % |
| One conversion, 2 Vpp | 0.133 % | 0.151 % | 0.126 % |
| Difference of two conversions, 0.25 Vpp | 0.152 % | 0.179 % | 0.144 % |
| Difference of two conversions, 2 Vpp | 0.152 % | 0.173 % | 0.145 % |

The difference removes most of the signal path's flicker noise (15.3 against 23.1 fC at tt, 2 Vpp), but the held trim noise, about 110 nA rms a loop and 26 fC a conversion at tt, is as large and doubles in the difference, so the difference reads higher than one conversion. The held term counts the loop's noise from 1 kHz up, part of which the next conversion carries too, so it is high for that part.

`doc/datasheet.rst` is the macro's datasheet: ports and timing in both modes, every row with its source, the output noise, the detector model's parameters at each corner, the sequencer's flow, the area and the plots. Every planted fault was caught in the same CI run (see the datasheet). The macro's own four are an inverted START edge detector and a MODE loaded a period late, which the sequencer bench catches with 451 and 258 failures, one unit of bank 3 drawn and entered on bank 4 in the integrator, which bank_match reads as 25.0 % off the mean bank, and a peak detector whose output can also sink, which takes the detector's hold to -6.5 to -18.1 mV.

## Drawn cells

Eight cells are drawn: the transconductor, the rectifier pair, the mirror opamp and its resistor ratio, the integrator, the calibration loop (one cell for both loops), the input switch and the bias. `layout/gb_core.py` draws them, with every cell but the three smallest in a file of its own (`gb_ota.py`, `gb_integrator.py`, `gb_cal_loop.py`, `gb_input_switch.py`, `gb_bias.py`) and the device and wiring primitives in `gb_devices.py`, and it draws every device's layers and routes every net itself. The level shifters, the window shifters, the VCCD sense and the peak detector are still schematics with estimated wire loads. Each layout script prints the centroid offset of each of its matched groups, since the kit's mismatch model has no position.

| Cell | Matching |
|---|---|
| gb_ota | input devices as eight 25 um fingers a side, A B B A B A A B in one row with dummies; each degeneration half as two equal res_high_po units, A1 B1 B2 A2 with a dummy unit at each end; tail, sink, reference and cascode units in rows of islands in A B and B A order, one row for each bias line, so that a linear gradient cancels in the A to B balance; each output's nMOS cascode right under its pMOS cascode |
| gb_rect_pair | one row of eight 10 um fingers, M2A M1A M1B M2B M2B M1B M1A M2A, with a dummy at each end; each X is one diffusion strip shared by its M1 source and M2 drain; XA and XB on met2 lines of equal length |
| gb_mirror_opamp | input pair, first-stage loads and folding sources in common-centroid rows with dummies; Miller capacitor and zero resistor beside the second stage |
| gb_mirror_res | six equal units in one row: a dummy, R1 R2 R2 R1, a dummy |
| gb_cal_loop | error-amplifier pair MA and MB as two 4 um fingers a side, A B B A between dummies, with its loads the same way; trim pair and split tails in one row, T1 T2 M1 M2 M2 M1 T2 T1; sample switch and its half-size dummy side by side on VH; RV (11 units) and RT (6 units) as equal 14.44 um units in one row, symmetric about its centre, with dummies; the 2 pF hold capacitor over the resistor row beside VH; every group's centroid offset is zero |
| gb_input_switch | the two sides mirror images about the centre line, series switches outside and tap switches inside, VCM on the centre line; RCP and RCN as eight 13.1 um units each, P N N P N P P N twice, with a dummy at each end; INP and INN rise on met3 at the outer edges, GP and GN at 1.5 um either side of the centre |
| gb_bias | the eleven line copies and the other pMOS branches in one row about the master MPD, M0 and MNP interleaved, M1F beside MRF; the 50-finger replicas M1R and M2R in two rows of 20 um fingers with the detector's five fingers at their ends; clamps beside the branches they hold; VB1's 1.2 pF and VLIFT's 2 pF beside the replica rows. The single-finger lines cannot all share MPD's centre: their offsets run from -15.8 to +18.1 um in x |
| gb_integrator | 32 MIM units of 27.6 um in four rows of eight, ringed by 28 dummy units; each bank has one unit in every row, as two pairs placed point-symmetrically, so all eight banks share the grid's centre; the reset switch, the integrate-mode steering device and the peak-mode steering device in one row beside VOUT, the two steering devices sharing D's strip; the dump device and its PEAK series device on a diffusion of their own, joined to D on met2; the bank switches, four 10 um fingers at 1 um each, beside their tracks |

Every macro bench simulates the eight cells as extracted by Magic (capacitance only). Seven configurations of kind analog judge the drawn cells alone, with DRC, LVS and extraction and one row each; gopburst_mirror loads its loop with the drawn integrator and the peak detector's schematic as the macro does. Their figures come from the CI run of commit 71b0d1f, on the extracted cells.

| Figure | Limit | tt | ss | ff | Configuration |
|---|---|---|---|---|---|
| Accuracy of the transconductor alone, from the pins through 200 Ω and the input switch, loaded by the rectifier pair and the error amplifiers, integrated ideally | 0.4 % max | 0.050 % | 0.054 % | 0.067 % | gopburst_ota (ota_accuracy) |
| Accuracy of the rectifier pair alone, fed with the transconductor's output currents | 0.4 % max | 0.098 % | 0.077 % | 0.126 % | gopburst_rect (rect_accuracy) |
| Mirror loop phase margin, drawn opamp and ratio, into the drawn integrator | 55 deg min | 73.0 deg | 77.7 deg | 67.5 deg | gopburst_mirror (mirror_loop) |
| Accuracy of the integrator alone, fed with ideal full-wave currents and the pedestal, worse of four and eight periods | 0.4 % max | 0.013 % | 0.007 % | 0.018 % | gopburst_integ (integ_accuracy) |
| Residual offset current at the rectifier input after calibration, no mismatch, the drawn loop on the transconductor's schematic, worse loop | within 0.3 uA | -0.029 uA | -0.002 uA | -0.106 uA | gopburst_cal (cal_residual) |
| Change of that residual with a 2 Vpp, 12 MHz burst at the open pins against a quiet input, worse input | within 0.15 uA | -0.014 uA | -0.034 uA | -0.007 uA | gopburst_switch (switch_isolation) |
| The drawn bias alone from every node at zero until fifteen branch currents are within 2 % and VB1, VREFX and VLIFT within 5 mV | 1 us max | 0.32 us | 0.42 us | 0.29 us | gopburst_bias (bias_alone_startup) |

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| gb_ota | 19055 um2 | 2514 fF | clean | match |
| gb_rect_pair | 197 um2 | 19.1 fF | clean | match |
| gb_mirror_res | 455 um2 | 8.2 fF | clean | match |
| gb_mirror_opamp | 2738 um2 | 306.7 fF | clean | match |
| gb_integrator | 67589 um2 | 2138 fF | clean | match |
| gb_cal_loop | 1979 um2 | 272.9 fF | clean | match |
| gb_input_switch | 832 um2 | 67.8 fF | clean | match |
| gb_bias | 9777 um2 | 1094 fF | clean | match |

Most of the transconductor's wiring capacitance sits on its long in-row tracks and bias lines. Each output carries 5.4 fF of wiring. Most of the integrator's sits between each bank's bottom plate and VOUT (about 143 fF a bank), which adds to CINT alike for every amplitude. In the calibration loop, X carries 1.8 fF and TRIM 2.8 fF; VH's 104 fF is mostly the hold capacitor's met4 plate over its met3 plate, counted as VH to VSS, about 4.5 % more hold capacitance, and SAMPLE and SAMPLEB couple 0.25 fF each onto VH. In the input switch, GP and GN carry 7.7 fF each, of which 3.9 fF is to INP or INN inside the series switch, and the crossed couplings (GP to INN, GN to INP) are 3 aF. In the bias, VB1 carries 197 fF, VREFX 305 fF and VLIFT 272 fF of wiring beside their capacitors.

The capacitance on VOUT, without the ADC's 1 pF, is 7.09 pF with bank 0 alone selected and 0.848 pF with every bank open on the extracted integrator, against 6.40 and 0.264 pF on its schematic (`integ_cvout` bench at tt on the netlists of commit 12b603c). The peak-detect mode holds its result on bank 0. The wider bank switches add about 13 fF a deselected bank, against 7.00 and 0.742 pF in an integ_cvout run at tt on the extracted integrator with the peak-mode steering device and the old switches.

Each analog configuration plants one fault in a copy of the project, and each was caught in the CI run of commit 71b0d1f:

| Fault | Caught by |
|---|---|
| degeneration unit B2's lower head on the srca line in the drawn transconductor | LVS |
| an XA riser drawn on an XB strip in the rectifier pair | LVS |
| a Miller capacitor of 4 um by 4 um in both the schematic and the drawn opamp | mirror_pm, 5.4 to 10.6 deg over the corners |
| the integrator's VOUT line stopping one column short, which leaves four units off VOUT | LVS |
| a met5 plate over the calibration loop's hold capacitor, fed from SAMPLEB, which passes DRC and LVS | cal_residual, -1.02 to -1.34 uA over the corners |
| a GP track of the input switch drawn out onto the INP riser | LVS |
| the bias's RSH drawn 0.35 um wide instead of 1 um, which LVS does not compare | bias_alone_startup, 2.65 us at tt and ss, where VB1 is still moving at the end of the run |

![Drawn cells: bias, input switch, calibration loop, rectifier pair, resistor ratio, mirror opamp, transconductor and integrator](doc/drawn_core.png)

The picture is written by `make core-plot` (`layout/plot_core.py`) from the drawn cells.

## Block figures

These come from `signoff sim` at tt with the netlists of commit 8139633, with the drawn cells as extracted (cx, rect) and, beside them, every cell as its schematic (`--schematic`).

| Figure | Extracted | Schematic | Bench |
|---|---|---|---|
| Rectifier dead time after the zero crossing, 0.25 Vpp (12.5 uA peak) | 4.23 ns | 4.26 ns | rect |
| Rectifier dead time after the zero crossing, 2 Vpp (100 uA peak) | 1.75 ns | 1.76 ns | rect |
| Capacitance at X on the rectifier side, error amplifier included | 53.4 fF | 52.1 fF | cx |
| Capacitance at X with the transconductor's output | 93.8 fF | 87.4 fF | cx |

The drawn rectifier pair adds 1.3 fF at X over its bare schematic and the drawn transconductor 5.1 fF, 6.4 fF together against the 20 fF that the plan allows. The pair's shared X strips have half the junction area of the schematic's separate devices. The rectifier bench drives the pair with ideal sine currents and loads each X with the 43 fF that the cx bench gave for the transconductor and the error amplifier on the schematic, so it does not see the drawn transconductor's 5.1 fF. The dead time is the delay of the rectified output, at 5 % of the peak current, behind an ideal rectifier.

![Whole macro, one conversion at 2 Vpp](doc/sim_waveform.png)

![Linearity at tt, ss and ff](doc/accuracy_linearity.png)

The plots are written by `scripts/plot_results.py` from the run folders of the sim, accuracy and peak_accuracy benches of the CI run of commit 71b0d1f. The crossings of the specification's ranges are in `doc/crossings.rst`, and the runs recorded outside CI (accuracy under mismatch, trim at the ends of its range, VCCD ramping after VDDA, an ADC capacitor connected at VALID, the output noise, the mirror's start-up, a threshold gradient on the calibration loop and the model's linearity) are in `doc/records.rst`. All but the model's linearity were rerun on the eight drawn cells, on the netlists of commit 4889215.

## Setup

The benches need ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout with its Python module (the layout script runs under `$PYTHON_EXE`), the SKY130 PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest. Sign-off uses `signoff`, the project's sign-off tool, which must be on your `PATH`. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is still listed in `signoff/pending`.

Set up the Python packages once:

```
python3 -m venv build/venv && build/venv/bin/pip install pytest numpy && export PATH=$PWD/build/venv/bin:$PATH
```

The plots need matplotlib as well (`build/venv/bin/pip install matplotlib`), and CI does not draw them.

Run the whole macro on transistors through power-up, calibration, four periods of a 2 Vpp burst and hold:

```
make sim CORNER=tt
```

Pass the project's own tests (the measurement scripts, the detector model's known answers, the sequencer testbench on RTL and gates, and the sequencer's SPICE netlist):

```
make test
```

`.ci/run` does both set-up steps, builds the sequencer netlist and the drawn cells, runs `make test`, prints `signoff/pending` and then runs `signoff run` on every configuration in `signoff/`, the macro's beside the seven drawn cells' own, and prints each run's output when all have finished. It fails when any of them fails.

## Make targets

| Target | What it runs |
|---|---|
| `make layout` | draws the eight cells (gb_ota, gb_rect_pair, gb_mirror_opamp, gb_mirror_res, gb_integrator, gb_cal_loop, gb_input_switch, gb_bias) with `layout/gb_core.py` into `build/layout/`, and prints each cell's centroid offsets |
| `make pex` | signoff's DRC, LVS and extraction of the drawn cells; stops with an error when any fails |
| `make sim CORNER=tt` | whole macro with the sequencer on kit cells, one conversion at 2 Vpp |
| `make accuracy CORNER=ss` | analog top through its level shifters, eight amplitudes from 0.25 to 2 Vpp, each after calibration |
| `make b2b` | three back-to-back conversions at eight periods and the shortest START spacing: 2 Vpp, 0.25 Vpp, 2 Vpp |
| `make offset`, `make wake`, `make powerdown`, `make startup` | the residual offset, wake, power-down and bias start-up benches |
| `make mirror-loop`, `make cal-loop` | loop gain and phase margin of the mirror and calibration loops |
| `make peak`, `make peak-sim`, `make peak-accuracy`, `make mode-memory` | the peak detector alone (eight crests, a slow ramp and a hold), one peak conversion of the whole macro at 2 Vpp, the analog path at eight amplitudes at one and two periods, and an integrate conversion after a peak conversion against one after an integrate conversion |
| `make rect-accuracy` | the rectifier pair alone, fed with the transconductor's output currents, through the mirror onto CINT |
| `make ota-accuracy` | the transconductor alone from the pins, loaded by the rectifier pair and the calibration loops, its rectified current integrated ideally |
| `make integ-accuracy` | the integrator alone, fed with ideal full-wave currents at four and at eight periods |
| `make rect`, `make ota`, `make mirror`, `make cx`, `make seq-cells` | block benches; `cx` measures the capacitance at the rectifier inputs; `ota` reads its devices by name and so runs on the schematic |
| `make crossings` | each block's shortest bench at the crossings of the ranges, written to `doc/crossings.rst` |
| `make bank-match CORNER=ff` | the capacitance that each bank adds at VOUT, on the extracted integrator |
| `make accuracy-mismatch`, `make trim-ends`, `make vccd-ramp`, `make adc-precharge`, `make noise`, `make mirror-start`, `make gradient` | recorded runs outside CI (see `doc/records.rst`) |
| `make core-plot` | writes `doc/drawn_core.png` from the drawn cells |
| `make seq-netlist` | synthesises the sequencer with Yosys and writes its SPICE netlist on kit cells to `build/seq/` |
| `make test` | the project's own tests, the detector model's included |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make model-check CORNER=ss` | the detector model's block runs at one corner, then the model and a transistor run of the analog path at 2 Vpp; prints the full-scale error |
| `make sweep-periods` | the model at every period count from 4 to 8 and 15 amplitudes, with parameters from block runs at tt, ss and ff, written to `build/sweep_periods.txt` |
| `make flow` | the sequencer through the kit's stock OpenROAD flow (sky130hd) into `build/flow/`, timed at the slow and fast libraries with a 5 % derate |

Every bench target takes `CORNER=tt`, `ss` or `ff` and runs through `signoff sim`, which supplies the models, temperature and supplies of the corner, and the extracted netlists of the drawn cells. Its logs are in `build/signoff/gopburst.sim.BENCH/`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VCCD | supply | 1.6 to 1.95 V | logic supply |
| VSS | ground | 0 V | common ground |
| INP, INN | input | analog | burst at 2.1 V common mode, 0.25 to 2 Vpp differential, from 200 Ω per side |
| IREF | input | analog | 10 µA sourced into the macro from VDDA; high impedance and clamped to VDDA in power-down |
| CLK | input | VCCD | burst clock, one rising edge per period, 12 MHz |
| RST_N | input | VCCD | asynchronous reset, active low; the macro is powered down while it is low |
| PD | input | VCCD | power-down request, active high, acts without a clock |
| START | input | VCCD | a rising edge starts one conversion if it is taken in IDLE or HOLD; it is taken on the second CLK rising edge after the first one that samples START high, and the window opens on the fourth, from IDLE and HOLD alike; an edge taken in any other phase is ignored; two START edges must be at least (PERIODS + 4)·T plus the ADC's sampling time apart |
| PERIODS[3:0] | input | VCCD | periods to integrate, 4 to 8; other values are clamped; in peak mode 1 or 2, where 0 and 1 give one period and every other value two; must be stable from the START edge until it is taken, and is loaded on the CLK edge that takes START |
| MODE | input | VCCD | 0 integrate, 1 peak-detect; loaded with PERIODS on the CLK edge that takes START, with the same set-up |
| READY | output | VCCD | woken and calibrated, a START will be accepted |
| VALID | output | VCCD | VOUT holds a finished conversion; rises one CLK period after the window closes, once VOUT has settled |
| VOUT | output | analog | integrator voltage above VSS, unbuffered, for a 1 pF ADC sample capacitor, which must stay connected from the START edge until it samples, or be discharged to VSS before it connects |

In the SPICE netlist the bus bits are plain nodes, `periods0` to `periods3`, and MODE follows them as `mode`.

## Operation

The sequencer counts CLK periods (T = 83.3 ns at 12 MHz).

| Phase | Periods | Input | Calibration loops | CINT | Banks | Outputs |
|---|---|---|---|---|---|---|
| OFF | while PD or RST_N is asserted | open | open, hold capacitors preset to zero trim | reset | all connected | READY = 0, VALID = 0 |
| WAKE | 6 | open | open, preset held | reset | all connected | |
| CAL | 12 | open | closed | reset | all connected | READY = 1 at its end |
| IDLE | until a START is taken, then exactly 1 | open | closed | reset | all connected | READY = 1 |
| ARM | 1 | connected | held | released, current to the dump | latched count | |
| INTEGRATE | PERIODS | connected | held | current into CINT | latched count | |
| HOLD | until the next START is taken, or PD | open | held | held | latched count | VALID = 1 from its second period |

In peak mode the same START rules and latency hold, and the phases differ from ARM on:

| Phase | Periods | Input | D | VOUT | Banks | Outputs |
|---|---|---|---|---|---|---|
| IDLE | until a START is taken, then exactly 1 | open | dump | reset | all connected | READY = 1 |
| ARM | 1 | connected | PR (PEAK high), the detector's branches on | released, TRACK low | bank 0 alone | |
| TRACK | PERIODS, 1 or 2 | connected | PR | follows the crests of PR upward | bank 0 alone | |
| HOLD | until the next START is taken, or PD | open | PR | held on bank 0 and the ADC's capacitor | bank 0 alone | VALID = 1 from its second period |

PEAK rises with ARM and stays high until the next START is taken, and INTEG stays low. D stays on RPK through HOLD rather than going back to the dump, so that the window's close only drops TRACK and two level shifters (PEAK, TRACK) suffice. The mode is latched with PERIODS, so a conversion in either mode may follow one in the other at the shortest START spacing.

OFF is entered asynchronously from PD or RST_N, and only the release passes a two-stage synchroniser. START passes another two-stage synchroniser and a rising-edge detector. A START taken in IDLE or HOLD loads the clamped PERIODS, spends one period in IDLE (CINT reset, loops closed) and one in ARM, so the window opens on the fourth CLK rising edge after the first edge that samples START high, whichever phase it came from. The window opens and closes on CLK rising edges through one flip-flop, so its length is exactly PERIODS·T. VALID rises one period after the window closes, and a START taken in HOLD clears it.

A START pin edge can reach its first sample up to one period late, so two START edges must be at least (PERIODS + 4)·T plus the ADC's sampling time apart. The second START is then taken no earlier than that sampling time after VALID rose.

Between two conversions the single IDLE period resets CINT with every bank and the ADC's capacitor connected, and re-closes the calibration loops. The ADC's capacitor must therefore stay connected from the START edge until it samples, or be discharged to VSS before it connects. A capacitor that connects at VALID carrying the previous result moves VOUT by about 15 mV after a 2 Vpp burst (see doc/records.rst).

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: `gb_ota`, `gb_rect_pair`, `gb_mirror_opamp`, `gb_mirror_res`, `gb_mirror`, `gb_integrator`, `gb_peak`, `gb_cal_loop`, `gb_input_switch`, `gb_bias`, `gb_level_shifter`, `gb_window_shifter`, `gb_vccd_sense`, and the parents `gb_analog` and `gopburst` |
| `layout/` | `gb_core.py`, the klayout.db script that draws the cells, with `gb_ota.py`, `gb_integrator.py`, `gb_cal_loop.py`, `gb_input_switch.py` and `gb_bias.py` for five of them and `gb_devices.py` for the device, island and wiring primitives, and `plot_core.py`, which writes their picture |
| `rtl/` | `gb_sequencer.sv` |
| `model/` | `gb_detector_model.sv`, the timed real-number detector model |
| `tb/` | the sequencer's self-checking Icarus testbenches (alone, and around the detector model) and the model's conversion drivers |
| `benches/` | ngspice decks, one a bench, `benches/model/` with the model's block runs, and `records.toml` with the crossing corners, the mismatch run, the noise and the mirror's start-up |
| `flow/` | the stock OpenROAD flow's configuration, constraints and timing script for the sequencer |
| `scripts/` | sequencer synthesis and netlist writer, the measurement scripts that benches run after ngspice, the crossings runner, the noise estimate, the gradient record, the model check and period sweep, the sequencer bench runner, the flow script and its report reader, and the plot writer |
| `signoff/` | the configurations (`gopburst.toml` for the macro, and `gopburst_ota.toml`, `gopburst_rect.toml`, `gopburst_mirror.toml`, `gopburst_integ.toml`, `gopburst_cal.toml`, `gopburst_switch.toml` and `gopburst_bias.toml` for the drawn cells), the locked limits, and `pending` |
| `tests/` | the project's own tests; `tests/cases/` holds their hand-made inputs and `tests/faults/` the planted faults |
| `doc/` | `datasheet.rst`, `design_review.rst`, `design_notes.rst`, `crossings.rst`, `records.rst` and the plots |

## Open items

`signoff/pending` lists every row of the specification that is not met yet, with its figure and reason, and every part that is not built yet. Every row of the specification is met at tt, ss and ff, and so is every row of the project's own, the peak mode's included, and the three drawn-cell configurations of the calibration loop, input switch and bias (gopburst_cal, gopburst_switch, gopburst_bias) pass with their locked rows. The one entry left is a miss at two crossings, which CI does not run: the peak mode's mirror bandwidth (mirror_bw_peak, 100 MHz min) reads 83.2 MHz at ss_hot and 83.4 MHz at ff_high_rc (`make crossings`, see `doc/crossings.rst`); both have high resistors at 85 C, and its cause is not traced yet.

The transconductor alone compresses 0.16 % at 2 Vpp over the rectified period and 0.18 % at the crest, which peak mode holds (ota bench at tt, schematic, run of commit 12b603c; see `doc/design_notes.rst`), against the 0.03 % and 0.27 % lines of the plan's budgets, which are not rows; both modes' accuracy rows are met with it.

CI took 40 min on a clean clone of commit 71b0d1f, and 44 min on commit 88da473 with the same figures, against the 30 min that CI aims at, so that aim is not met. The macro's benches took 39 min and its four planted faults 47 s, down from 9.5 min, since the bank fault is now caught by bank_match rather than by three runs of model_check. The extracted bias brings about 140 more devices, since each finger of its 50-finger replicas is a device of its own in the extraction, and b2b at tt took 447 s against 391 s with five drawn cells (runs on the netlists of commits 4889215 and 12a4ea0 with the window shifter, three other runs beside each). In CI each run took 1.2 to 3.1 times as long as the same run beside three others (b2b 558 against 447 s, model_check 492 against 238 s, accuracy 454 against 147 s), which points to the machine's memory rather than its cores as the limit; that was not measured further. The accuracy deck now runs at a 0.4 ns step and ota_accuracy at 0.2 ns, with the same figures; a shorter wait in the power-down cases, a 2 ns step in b2b and mode_memory, and looser solver tolerances on sim were tried and left out, since each either moved a figure or saved 6 % at most (see `doc/design_notes.rst`).
