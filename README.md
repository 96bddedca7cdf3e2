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

The macro's rows are judged by `signoff run signoff/gopburst.toml` on the five drawn cells (transconductor, rectifier pair, mirror opamp, resistor ratio and integrator) as extracted by Magic (capacitance only), with the bias, input switch, calibration loops, level shifters, VCCD sense and peak detector as their schematics, simulated in ngspice on the kit's models. signoff still marks these rows as met on the schematic, because those six blocks are not drawn. The figures below come from `.ci/run` on a clean clone of commit 12b603c (SIGNOFF PASS on all five configurations, 48 min), at tt (3.3 V, 27 C), ss (3.0 V, 0 C, high R and C, VCCD 1.6 V) and ff (3.6 V, 85 C, low R and C, VCCD 1.95 V).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Accuracy, 0.25 to 2 Vpp, four periods | 0.4 % max (0.2 % stretch) | 0.081 % | 0.074 % | 0.102 % | accuracy |
| Full scale, change of VOUT at 2 Vpp | 0.9 to 1.1 V at tt, 0.6 to 1.6 V | 0.947 V | 0.775 V | 1.164 V | sim |
| Residual offset at rectifier input A, mean and 3 sigma of 30 samples | within 1 uA | -0.49 to 0.35 uA | | | offset |
| Residual offset at rectifier input B, mean and 3 sigma of 30 samples | within 1 uA | -0.47 to 0.34 uA | | | offset |
| Wake, PD release to READY and both offsets within 1 uA | 2 us max | 1.70 us | 1.70 us | 1.70 us | wake |
| Power-down current, VDDA, VCCD and IREF | 5 uA max | 0.59 uA at 85 C | 0.46 uA at 85 C | 0.76 uA at 85 C | powerdown |
| Active power, both supplies | 10 mW max | 6.33 mW | | | sim |
| Mirror loop phase margin, worst of 0, 50 and 110 uA and the two peak-mode currents | 55 deg min | 73.0 deg | 77.7 deg | 67.5 deg | mirror_loop |
| Calibration loop phase margin | 45 deg min | 79.8 deg | 53.5 deg | 82.9 deg | cal_loop |
| Bias start-up from all nodes at zero, every branch and VB1 within 5 % | 1 us max | 0.22 us | 0.41 us | 0.19 us | startup |
| Model full scale against transistors, 2 Vpp, four periods (model and drawn cells extracted) | within 2 % | +0.49 % | +0.51 % | +0.72 % | model_check |
| Accuracy for every period count from 4 to 8, on the model | 0.4 % max (stretch) | 0.123 % | | | period_sweep |
| Sequencer bench failures and outputs unknown after reset, RTL and gates | 0 | 0 and 0 | | | sequencer |
| Routed sequencer: worst setup and hold slack at the slow and fast libraries with a 5 % derate, routing violations | 0 ns min, 0 ns min, 0 | 3.789 ns, 0.147 ns, 0 | | | flow |
| VALID after the steering switch opens | 40 ns min | 82.5 ns | 81.9 ns | 82.6 ns | sim |
| VOUT as the window opens after one IDLE period, against the first window | within 0.5 mV | -0.0017 mV | 0.0009 mV | 0.0017 mV | b2b |
| Offset current at the end of the one IDLE period | within 1 uA | -0.075 uA | -0.016 uA | -0.190 uA | b2b |
| Mirror closed-loop bandwidth with MO on RPK, lower of 23 and 115 uA | 100 MHz min | 122.7 MHz | 115.9 MHz | 115.9 MHz | mirror_loop |
| Model's peak-mode full scale against the analog path, 2 Vpp, PERIODS 1 | within 2 % | +0.77 % | +1.25 % | +0.92 % | model_check |

The full scale is 0.6 % lower at tt than in the CI run of commit e246fcf (0.953 V), after the mirror opamp's redesign for the peak mode's bandwidth and the third steering device on D. The accuracy improved from 0.104 to 0.123 % to 0.074 to 0.102 %. The back-to-back bench runs its conversions at eight periods, so it also gives the full scale at eight periods at 2 Vpp: 0.988 V at tt, 0.806 V at ss and 1.220 V at ff. VOUT starts each window 1.5 to 2.4 mV below VSS, the reset switch's charge injection, which is the same for every conversion and drops out of the line fit.

The model reads 0.49 to 0.72 % above the transistors in integrate mode, against 0.00 to 0.14 % in the CI run of commit e246fcf. The change came with the mirror opamp's redesign (+0.54 % at tt in a model_check run of this session with the new opamp and the old integrator); its cause is not traced yet, and the model takes every block figure, the mirror's gain and pedestal included, from block runs at DC or at a single frequency. In peak mode the model reads 0.77 to 1.25 % high: it leaves out the step that VOUT takes as the window closes and the input pair's tail swings down, and the mirror's own bandwidth.

The power-down figure is the worst of four cases (first power-up, with CLK running and stopped, and after a 2 Vpp conversion with CLK running, and after a 2 Vpp peak conversion with CLK stopped in HOLD, where PEAK still holds the detector's branches on) and of 0 C and 85 C at each corner. The start-up is counted from PWRON rising, with every node at zero when the supplies ramp. The last four rows are the project's own. The back-to-back rows are VOUT as the window opens after the one IDLE period, against the first window after a long reset, and the offset current at the end of that IDLE period. The sequencer and flow rows run once, since no corner bears on logic in Icarus and the flow times the slow and fast libraries itself.

### Peak-detect mode

The peak rows are the project's own and run in the same configuration and CI run, on the same cells, with gb_peak as its schematic. peak_fullscale, peak_droop and peak_power come from one peak conversion of the whole macro at 2 Vpp and one period (peak_sim), peak_accuracy from the analog path through its level shifters at eight amplitudes at one period and then at two (peak_accuracy), mode_memory from four conversions of the whole macro at the shortest spacing, and the last two rows from the peak detector alone, fed with the mirror's output shape at PR (peak).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Peak accuracy, 0.25 to 2 Vpp at 12 MHz, worse of PERIODS 1 and 2 | 1.0 % max | 0.543 % | 0.324 % | 0.537 % | peak_accuracy |
| Peak full scale, change of VOUT from its reset level to VALID, 2 Vpp, PERIODS 1 | 0.6 to 1.6 V | 0.968 V | 0.974 V | 0.952 V | peak_sim |
| Droop of the held peak from VALID to 1 us after it, 2 Vpp | within 1 mV | -0.29 mV | -0.23 mV | -0.69 mV | peak_sim |
| Integrate conversion at 2 Vpp after a peak conversion at 0.25 Vpp, against one after an integrate conversion, shortest spacing | within 0.5 mV | -0.21 mV | +0.14 mV | -0.27 mV | mode_memory |
| Power in peak mode, both supplies, from READY to 1 us of hold | 10 mW max | 7.31 mW | | | peak_sim |
| Static gain of the detector's amplifier on a slow ramp | 300 min | 780 | 1101 | 379 | peak |
| Detector alone: change of the held VOUT in 1 us of HOLD, PR at the pedestal | within 1 mV | -0.31 mV | -0.25 mV | -0.47 mV | peak |

The peak full scale hardly moves with the corners (0.952 to 0.974 V), since it is RPK times the crest current and RPK follows the same resistor corner as the transconductor's degeneration, against 0.775 to 1.164 V in integrate mode, where the MIM capacitance moves independently. The peak power is 7.31 mW at tt against 6.33 mW in integrate mode, since the detector's 240 uA tail runs from ARM to the next START.

![Linearity in both modes at tt, ss and ff](doc/linearity_both_modes.png)

The peak mode's linearity is set by its two smallest amplitudes: against the line through all eight, the held crest reads +0.12 to +0.23 % of full scale high at 0.25 Vpp and 0.19 to 0.32 % low at 0.5 Vpp, at every corner and at both period counts, and within 0.1 % from 0.75 Vpp up. Integrate mode stays within 0.065 % (the accuracy and peak_accuracy benches of the same CI run, drawn cells extracted). The cause of the bend at the two smallest crests is not traced yet.

![One peak conversion at 0.25 and at 2 Vpp](doc/peak_conversion.png)

As TRACK rises, VOUT steps up within a few nanoseconds, to 0.15 V at 0.25 Vpp and 0.34 V at 2 Vpp at tt, before it follows the crests. In the peak_accuracy runs of the same CI run the step stays below the first crest at every amplitude and corner, by 27 mV at the least (0.25 Vpp at ff). After the window PR falls to the pedestal, as the input opens, and the held crest stays.

`doc/datasheet.rst` is the macro's datasheet: ports and timing in both modes, every row with its source, the output noise, the detector model's parameters at each corner, the sequencer's flow, the area and the plots. Every planted fault was caught in the same CI run (see the datasheet). The macro's own four are an inverted START edge detector and a MODE loaded a period late, which the sequencer bench catches with 451 and 258 failures, one unit of bank 3 drawn and entered on bank 4 in the integrator, which puts the model 5.1 to 5.4 % off the transistors, and a peak detector whose output can also sink, which takes the detector's hold to -6.5 to -18.1 mV.

## Drawn cells

Five cells are drawn: the transconductor, the rectifier pair, the mirror opamp and its resistor ratio, and the integrator. `layout/gb_core.py` draws them, with the transconductor and the integrator in files of their own (`gb_ota.py`, `gb_integrator.py`) and the device and wiring primitives in `gb_devices.py`, and it draws every device's layers and routes every net itself. The bias, the input switch, the calibration loops, the level shifters, the VCCD sense and the peak detector are still schematics with estimated wire loads.

| Cell | Matching |
|---|---|
| gb_ota | input devices as eight 25 um fingers a side, A B B A B A A B in one row with dummies; each degeneration half as two equal res_high_po units, A1 B1 B2 A2 with a dummy unit at each end; tail, sink, reference and cascode units in rows of islands in A B and B A order, one row for each bias line, so that a linear gradient cancels in the A to B balance; each output's nMOS cascode right under its pMOS cascode |
| gb_rect_pair | one row of eight 10 um fingers, M2A M1A M1B M2B M2B M1B M1A M2A, with a dummy at each end; each X is one diffusion strip shared by its M1 source and M2 drain; XA and XB on met2 lines of equal length |
| gb_mirror_opamp | input pair, first-stage loads and folding sources in common-centroid rows with dummies; Miller capacitor and zero resistor beside the second stage |
| gb_mirror_res | six equal units in one row: a dummy, R1 R2 R2 R1, a dummy |
| gb_integrator | 32 MIM units of 27.6 um in four rows of eight, ringed by 28 dummy units; each bank has one unit in every row, as two pairs placed point-symmetrically, so all eight banks share the grid's centre; the reset switch, the integrate-mode steering device and the peak-mode steering device in one row beside VOUT, the two steering devices sharing D's strip; the dump device and its PEAK series device on a diffusion of their own, joined to D on met2; the bank switches, four 10 um fingers at 1 um each, beside their tracks |

Every macro bench simulates the five cells as extracted by Magic (capacitance only). Four configurations of kind analog judge the drawn cells alone, with DRC, LVS and extraction and one row each. Their figures come from the CI run of commit 12b603c, on the extracted cells.

| Figure | Limit | tt | ss | ff | Configuration |
|---|---|---|---|---|---|
| Accuracy of the transconductor alone, from the pins through 200 Ω and the input switch, loaded by the rectifier pair and the error amplifiers, integrated ideally | 0.4 % max | 0.053 % | 0.057 % | 0.071 % | gopburst_ota (ota_accuracy) |
| Accuracy of the rectifier pair alone, fed with the transconductor's output currents | 0.4 % max | 0.101 % | 0.079 % | 0.129 % | gopburst_rect (rect_accuracy) |
| Mirror loop phase margin, drawn opamp and ratio | 55 deg min | 73.0 deg | 77.7 deg | 67.5 deg | gopburst_mirror (mirror_loop) |
| Accuracy of the integrator alone, fed with ideal full-wave currents and the pedestal, worse of four and eight periods | 0.4 % max | 0.013 % | 0.007 % | 0.018 % | gopburst_integ (integ_accuracy) |

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| gb_ota | 19055 um2 | 2514 fF | clean | match |
| gb_rect_pair | 197 um2 | 19.1 fF | clean | match |
| gb_mirror_res | 455 um2 | 8.2 fF | clean | match |
| gb_mirror_opamp | 2738 um2 | 306.7 fF | clean | match |
| gb_integrator | 67589 um2 | 2138 fF | clean | match |

Most of the transconductor's wiring capacitance sits on its long in-row tracks and bias lines. Each output carries 5.4 fF of wiring. Most of the integrator's sits between each bank's bottom plate and VOUT (about 143 fF a bank), which adds to CINT alike for every amplitude.

The capacitance on VOUT, without the ADC's 1 pF, is 7.09 pF with bank 0 alone selected and 0.848 pF with every bank open on the extracted integrator, against 6.40 and 0.264 pF on its schematic (`integ_cvout` bench at tt, run of this session on the netlists of commit 12b603c). The peak-detect mode holds its result on bank 0. The wider bank switches add about 13 fF a deselected bank, against 7.00 and 0.742 pF in an integ_cvout run at tt on the extracted integrator with the peak-mode steering device and the old switches, earlier in this change.

Each analog configuration plants one fault in a copy of the project, and each was caught in the CI run of commit 12b603c:

| Fault | Caught by |
|---|---|
| degeneration unit B2's lower head on the srca line in the drawn transconductor | LVS |
| an XA riser drawn on an XB strip in the rectifier pair | LVS |
| a Miller capacitor of 4 um by 4 um in both the schematic and the drawn opamp | mirror_pm, 5.4 to 10.7 deg over the corners |
| the integrator's VOUT line stopping one column short, which leaves four units off VOUT | LVS |

![Drawn cells: rectifier pair, resistor ratio, mirror opamp, transconductor and integrator](doc/drawn_core.png)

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

The plots are written by `scripts/plot_results.py` from the run folders of the sim, accuracy and peak_accuracy benches of the CI run of commit 12b603c. The crossings of the specification's ranges are in `doc/crossings.rst`, and the runs recorded outside CI (accuracy under mismatch, trim at the ends of its range, VCCD ramping after VDDA, an ADC capacitor connected at VALID, the output noise and the model's linearity) are in `doc/records.rst`. The crossings and the first four records were made before the transconductor and the integrator were drawn.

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

`.ci/run` does both set-up steps, builds the sequencer netlist and the drawn cells, runs `make test`, prints `signoff/pending` and then runs `signoff run` on every configuration in `signoff/`, the macro's beside the four drawn cells' own, and prints each run's output when all have finished. It fails when any of them fails.

## Make targets

| Target | What it runs |
|---|---|
| `make layout` | draws the five cells (gb_ota, gb_rect_pair, gb_mirror_opamp, gb_mirror_res, gb_integrator) with `layout/gb_core.py` into `build/layout/` |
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
| `make accuracy-mismatch`, `make trim-ends`, `make vccd-ramp`, `make adc-precharge`, `make noise` | recorded runs outside CI (see `doc/records.rst`) |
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
| `spice/` | one hand-written subcircuit a block: `gb_ota`, `gb_rect_pair`, `gb_mirror_opamp`, `gb_mirror_res`, `gb_mirror`, `gb_integrator`, `gb_peak`, `gb_cal_loop`, `gb_input_switch`, `gb_bias`, `gb_level_shifter`, `gb_vccd_sense`, and the parents `gb_analog` and `gopburst` |
| `layout/` | `gb_core.py`, the klayout.db script that draws the cells, with `gb_ota.py` and `gb_integrator.py` for the two largest and `gb_devices.py` for the device and wiring primitives, and `plot_core.py`, which writes their picture |
| `rtl/` | `gb_sequencer.sv` |
| `model/` | `gb_detector_model.sv`, the timed real-number detector model |
| `tb/` | the sequencer's self-checking Icarus testbenches (alone, and around the detector model) and the model's conversion drivers |
| `benches/` | ngspice decks, one a bench, `benches/model/` with the model's block runs, and `records.toml` with the crossing corners and the mismatch run |
| `flow/` | the stock OpenROAD flow's configuration, constraints and timing script for the sequencer |
| `scripts/` | sequencer synthesis and netlist writer, the measurement scripts that benches run after ngspice, the crossings runner, the noise estimate, the model check and period sweep, the sequencer bench runner, the flow script and its report reader, and the plot writer |
| `signoff/` | the configurations (`gopburst.toml` for the macro, and `gopburst_ota.toml`, `gopburst_rect.toml`, `gopburst_mirror.toml` and `gopburst_integ.toml` for the drawn cells), the locked limits, and `pending` |
| `tests/` | the project's own tests; `tests/cases/` holds their hand-made inputs and `tests/faults/` the planted faults |
| `doc/` | `datasheet.rst`, `design_review.rst`, `design_notes.rst`, `crossings.rst`, `records.rst` and the plots |

## Open items

`signoff/pending` lists every row of the specification that is not met yet, with its figure and reason, and every part that is not built yet. Every row of the specification is met, and so is every row of the project's own, the peak mode's included. The entries left are the three locked rows of the calibration loop, the input switch and the bias alone (cal_residual, switch_isolation and bias_alone_startup), which need those cells drawn and configurations of their own. Work planned beside them, and not tracked there since no row fails under it: a break-before-make hand-over at the window's close, mirror_loop on the drawn integrator, the records rerun on the drawn cells and the noise of two conversions' difference.

The transconductor alone compresses 0.16 % at 2 Vpp over the rectified period and 0.18 % at the crest, which peak mode holds (ota bench at tt, schematic, run of this session; see `doc/design_notes.rst`), against the 0.03 % and 0.27 % lines of the plan's budgets, which are not rows; both modes' accuracy rows are met with it.

The steering pair's hand-over at the window's close overlaps by about 0.18 ns and takes a step of 1.5 to 5.8 mV from VOUT that depends on VOUT, 1.3 to 6.4 mV over the corners (steer_close block runs of the model check in the CI run of commit 12b603c). The model follows it, and the accuracy row is met with it, but a break-before-make hand-over would remove a VOUT-dependent error from the accuracy. It is the next change to the integrator's control. The output noise is 0.14 % of full scale rms counted from 1 kHz, mostly the mirror opamp's flicker noise (see `doc/records.rst`, a run that predates the mirror opamp's redesign).

CI took 48 min on a clean clone of commit 12b603c, against the 30 min that CI aims at: 38 min in the macro's benches, which keep all eight cores busy, and 9 min in its four planted faults, which run one after another. Bringing it within 30 min is planned work.
