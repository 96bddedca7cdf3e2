# gopburst

gopburst is the servo-burst amplitude detector hard macro of a hard-disk controller, on SKY130. It turns the differential burst into two opposite currents in a degenerated folded-cascode transconductor, rectifies each in an nMOS-only half-wave cell held in weak inversion, and copies the summed full-wave current through a resistor-ratio mirror onto a MIM integrator. After four (up to eight) burst periods VOUT holds a voltage proportional to the burst amplitude for the servo ADC. Two sampled loops null the transconductor's output offsets while the integrator is reset, and a sequencer in sky130_fd_sc_hd cells runs power-down, wake, calibration, integration and hold from the burst clock.

The analog path uses the 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) at 3.0 to 3.6 V, res_high_po and cap_mim_m3_1. The logic runs at 1.6 to 1.95 V.

```
 INP ─┬─[input switch]─┐      ┌─ XA ─[half-wave A]─┐
      │  CM tap        ├─[gm]─┤                    ├─ IRECT ─[R-ratio mirror]─ D ─[steer]─ VOUT (CINT banks)
 INN ─┴─[input switch]─┘   ↑  └─ XB ─[half-wave B]─┘                      ↑           ↑
                       trim A, B ── [cal loop A, B] ── VREFX      [opamp]      RESET, INTEG, BANK
 IREF ─[bias, power-down]── all blocks        CLK, PD, START ─[sequencer]─[level shifters]── switches
```

The integrated output is Vout = (2/π)·n·T·Ipk/CINT plus the mirror's standing-current pedestal, where Ipk is the peak rectified current (100 µA at 2 Vpp) and n the number of periods. CINT is switched in banks of 6.1 pF with n, so the full scale is about 1 V for every period count.

## Results

The macro's rows are judged by `signoff run signoff/gopburst.toml` on the drawn core as extracted by Magic (capacitance only) with every other block as its schematic, simulated in ngspice on the kit's models. The figures below come from `.ci/run` on a clean clone of commit 6cb5af9, at tt (3.3 V, 27 C), ss (3.0 V, 0 C, high R and C, VCCD 1.6 V) and ff (3.6 V, 85 C, low R and C, VCCD 1.95 V).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Accuracy, 0.25 to 2 Vpp, four periods | 0.4 % max (0.2 % stretch) | 0.106 % | 0.105 % | 0.124 % | accuracy |
| Full scale, change of VOUT at 2 Vpp | 0.9 to 1.1 V at tt, 0.6 to 1.6 V | 0.986 V | 0.803 V | 1.217 V | sim |
| Residual offset at rectifier input A, mean and 3 sigma of 30 samples | within 1 uA | -0.62 to 0.43 uA | | | offset |
| Residual offset at rectifier input B, mean and 3 sigma of 30 samples | within 1 uA | -0.50 to 0.38 uA | | | offset |
| Wake, PD release to READY and both offsets within 1 uA | 2 us max | 1.70 us | 1.70 us | 1.70 us | wake |
| Power-down current, VDDA, VCCD and IREF | 5 uA max | 0.59 uA at 85 C | 0.46 uA at 85 C | 0.77 uA at 85 C | powerdown |
| Active power, both supplies | 10 mW max | 5.99 mW | | | sim |
| Mirror loop phase margin, worst of 0, 50 and 110 uA | 55 deg min | 64.0 deg | 67.9 deg | 61.3 deg | mirror_loop |
| Calibration loop phase margin | 45 deg min | 80.7 deg | 55.2 deg | 83.6 deg | cal_loop |
| Bias start-up from all nodes at zero, every branch and VB1 within 5 % | 1 us max | 0.22 us | 0.38 us | 0.18 us | startup |
| Model full scale against transistors, 2 Vpp, four periods (model and extracted core) | within 2 % | +0.81 % | +0.99 % | +1.00 % | model_check |
| Accuracy for every period count from 4 to 8, on the model | 0.4 % max (stretch) | 0.040 % | | | period_sweep |
| Sequencer bench failures and outputs unknown after reset, RTL and gates | 0 | 0 and 0 | | | sequencer |
| Routed sequencer: worst setup and hold slack at the slow and fast libraries with a 5 % derate, routing violations | 0 ns min, 0 ns min, 0 | 3.885 ns, 0.095 ns, 0 | | | flow |
| VALID after the steering switch opens | 40 ns min | 82.5 ns | 82.0 ns | 82.7 ns | sim |
| VOUT as the window opens after one IDLE period, against the first window | within 0.5 mV | 0.0018 mV | 0.0029 mV | 0.0001 mV | b2b |
| Offset current at the end of the one IDLE period | within 1 uA | -0.075 uA | -0.016 uA | -0.189 uA | b2b |

The back-to-back bench runs its conversions at eight periods, so it also gives the full scale at eight periods at 2 Vpp: 1.013 V at tt, 0.824 V at ss and 1.253 V at ff, against 0.986, 0.803 and 1.217 V at four periods. VOUT starts each window 1.4 to 2.3 mV below VSS, the reset switch's charge injection, which is the same for every conversion and drops out of the line fit.

The power-down figure is the worst of four cases (first power-up and after a 2 Vpp conversion, each with CLK running and stopped) and of 0 C and 85 C at each corner. The start-up is counted from PWRON rising, with every node at zero when the supplies ramp. The back-to-back rows are the project's own: the first is VOUT as the window opens after the one IDLE period, against the first window after a long reset, and the second is the offset current at the end of that IDLE period. The sequencer and flow rows run once, since no corner bears on logic in Icarus and the flow times the slow and fast libraries itself.

`doc/datasheet.rst` is the macro's datasheet: ports and timing, every row with its source, the detector model's parameters at each corner, the sequencer's flow, the area and the plots. Every planted fault of the specification was caught in the same CI run (see the datasheet).

## Drawn core

The rectifier pair, the mirror opamp and its resistor ratio are drawn by `layout/gb_core.py`, which draws every device's layers and routes every net itself. The rectifier pair is one row of eight 10 um fingers, M2A M1A M1B M2B M2B M1B M1A M2A, with a dummy at each end, so A and B share one centroid, and each X is one diffusion strip shared by its M1 source and M2 drain. XA and XB run on met2 lines of equal length. The resistor ratio is six equal units in one row, a dummy, R1 R2 R2 R1 and a dummy. The mirror opamp has its input pair, first-stage loads and folding sources in common-centroid rows with dummies, and the Miller capacitor and zero resistor beside the second stage.

The two configurations of kind analog judge the drawn cells alone, with DRC, LVS and extraction. Their figures come from the same CI run, on the extracted cells.

| Figure | Limit | tt | ss | ff | Configuration |
|---|---|---|---|---|---|
| Accuracy of the rectifier pair alone, fed with the transconductor's output currents | 0.4 % max | 0.102 % | 0.082 % | 0.131 % | gopburst_rect (rect_accuracy) |
| Mirror loop phase margin, drawn opamp and ratio | 55 deg min | 64.0 deg | 67.9 deg | 61.3 deg | gopburst_mirror (mirror_loop) |

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| gb_rect_pair | 197 um2 | 19.1 fF | clean | match |
| gb_mirror_res | 455 um2 | 8.2 fF | clean | match |
| gb_mirror_opamp | 2632 um2 | 314.5 fF | clean | match |

Each analog configuration also plants one fault in a copy of the project: an XA riser drawn on an XB strip in the rectifier pair, which LVS refuses, and a Miller capacitor of 4 um by 4 um in both the schematic and the drawn opamp, which drops the mirror loop's margin to between 11 and 18 deg over the corners. Both are caught in the CI run.

![Drawn core: rectifier pair, resistor ratio and mirror opamp](doc/drawn_core.png)

The picture is written by `make core-plot` (`layout/plot_core.py`) from the drawn cells.

## Block figures

These come from `signoff sim` at tt with the netlists of commit 4bb31dc, with the drawn rectifier pair as extracted (cx, rect) and, beside it, as its schematic without wire loads (`--schematic`).

| Figure | Extracted | Schematic | Bench |
|---|---|---|---|
| Rectifier dead time after the zero crossing, 0.25 Vpp (12.5 uA peak) | 4.23 ns | 4.26 ns | rect |
| Rectifier dead time after the zero crossing, 2 Vpp (100 uA peak) | 1.75 ns | 1.76 ns | rect |
| Capacitance at X on the rectifier side, error amplifier included | 53.4 fF | 52.1 fF | cx |
| Capacitance at X with the transconductor's output | 88.7 fF | 87.4 fF | cx |

The drawn pair adds 1.3 fF at X over its bare schematic, well within the 20 fF that the plan allows, and stays under the 90.4 fF that the schematic gave with its estimated wire loads (CI run of commit 49ed3c9). Its shared X strips have half the junction area of the schematic's separate devices. The rectifier bench drives the pair with ideal sine currents and loads each X with the 43 fF that the cx bench gives for the transconductor and the error amplifier. The dead time is the delay of the rectified output, at 5 % of the peak current, behind an ideal rectifier.

![Whole macro, one conversion at 2 Vpp](doc/sim_waveform.png)

![Linearity at tt, ss and ff](doc/accuracy_linearity.png)

The plots are written by `scripts/plot_results.py` from the run folders of the sim and accuracy benches of the CI run of commit 6cb5af9. The crossings of the specification's ranges are in `doc/crossings.rst`, and the runs recorded outside CI (accuracy under mismatch, trim at the ends of its range, VCCD ramping after VDDA, and an ADC capacitor connected at VALID) are in `doc/records.rst`.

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

`.ci/run` does both set-up steps, builds the sequencer netlist and the drawn core, runs `make test`, prints `signoff/pending` and then runs `signoff run` on every configuration in `signoff/`.

## Make targets

| Target | What it runs |
|---|---|
| `make layout` | draws the core (gb_rect_pair, gb_mirror_opamp, gb_mirror_res) with `layout/gb_core.py` into `build/layout/` |
| `make pex` | signoff's DRC, LVS and extraction of the drawn cells; stops with an error when any fails |
| `make sim CORNER=tt` | whole macro with the sequencer on kit cells, one conversion at 2 Vpp |
| `make accuracy CORNER=ss` | analog top through its level shifters, eight amplitudes from 0.25 to 2 Vpp, each after calibration |
| `make b2b` | three back-to-back conversions at eight periods and the shortest START spacing: 2 Vpp, 0.25 Vpp, 2 Vpp |
| `make offset`, `make wake`, `make powerdown`, `make startup` | the residual offset, wake, power-down and bias start-up benches |
| `make mirror-loop`, `make cal-loop` | loop gain and phase margin of the mirror and calibration loops |
| `make rect-accuracy` | the rectifier pair alone, fed with the transconductor's output currents, through the mirror onto CINT |
| `make rect`, `make ota`, `make mirror`, `make cx`, `make seq-cells` | block benches; `cx` measures the capacitance at the rectifier inputs |
| `make crossings` | each block's shortest bench at the crossings of the ranges, written to `doc/crossings.rst` |
| `make accuracy-mismatch`, `make trim-ends`, `make vccd-ramp`, `make adc-precharge` | recorded runs outside CI (see `doc/records.rst`) |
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
| PERIODS[3:0] | input | VCCD | periods to integrate, 4 to 8; other values are clamped; must be stable from the START edge until it is taken, and is loaded on the CLK edge that takes START |
| READY | output | VCCD | woken and calibrated, a START will be accepted |
| VALID | output | VCCD | VOUT holds a finished conversion; rises one CLK period after the window closes, once VOUT has settled |
| VOUT | output | analog | integrator voltage above VSS, unbuffered, for a 1 pF ADC sample capacitor, which must stay connected from the START edge until it samples, or be discharged to VSS before it connects |

In the SPICE netlist the bus bits are plain nodes, `periods0` to `periods3`.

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

OFF is entered asynchronously from PD or RST_N, and only the release passes a two-stage synchroniser. START passes another two-stage synchroniser and a rising-edge detector. A START taken in IDLE or HOLD loads the clamped PERIODS, spends one period in IDLE (CINT reset, loops closed) and one in ARM, so the window opens on the fourth CLK rising edge after the first edge that samples START high, whichever phase it came from. The window opens and closes on CLK rising edges through one flip-flop, so its length is exactly PERIODS·T. VALID rises one period after the window closes, and a START taken in HOLD clears it.

A START pin edge can reach its first sample up to one period late, so two START edges must be at least (PERIODS + 4)·T plus the ADC's sampling time apart. The second START is then taken no earlier than that sampling time after VALID rose.

Between two conversions the single IDLE period resets CINT with every bank and the ADC's capacitor connected, and re-closes the calibration loops. The ADC's capacitor must therefore stay connected from the START edge until it samples, or be discharged to VSS before it connects. A capacitor that connects at VALID carrying the previous result moves VOUT by about 15 mV after a 2 Vpp burst (see doc/records.rst).

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: `gb_ota`, `gb_rect_pair`, `gb_mirror_opamp`, `gb_mirror_res`, `gb_mirror`, `gb_integrator`, `gb_cal_loop`, `gb_input_switch`, `gb_bias`, `gb_level_shifter`, `gb_vccd_sense`, and the parents `gb_analog` and `gopburst` |
| `layout/` | `gb_core.py`, the klayout.db script that draws the core, and `plot_core.py`, which writes its picture |
| `rtl/` | `gb_sequencer.sv` |
| `model/` | `gb_detector_model.sv`, the timed real-number detector model |
| `tb/` | the sequencer's self-checking Icarus testbenches (alone, and around the detector model) and the model's conversion drivers |
| `benches/` | ngspice decks, one a bench, `benches/model/` with the model's block runs, and `records.toml` with the crossing corners and the mismatch run |
| `flow/` | the stock OpenROAD flow's configuration, constraints and timing script for the sequencer |
| `scripts/` | sequencer synthesis and netlist writer, the measurement scripts that benches run after ngspice, the crossings runner, the model check and period sweep, the sequencer bench runner, the flow script and its report reader, and the plot writer |
| `signoff/` | the configurations (`gopburst.toml` for the macro, `gopburst_rect.toml` and `gopburst_mirror.toml` for the drawn cells), the locked limits, and `pending` |
| `tests/` | the project's own tests; `tests/cases/` holds their hand-made inputs and `tests/faults/` the planted faults |
| `doc/` | `datasheet.rst`, `design_review.rst`, `design_notes.rst`, `crossings.rst`, `records.rst` and the plots |

## Open items

`signoff/pending` lists every row of the specification that is not met yet, with its figure and reason, and every part that is not built yet. Every part of the specification is now built and every row is met, so the list holds no row. The transconductor alone compresses 0.18 % at 2 Vpp against its 0.03 % line in the accuracy budget (ota bench at tt, schematic, see `doc/design_notes.rst`), which is a line of the plan's budget and not a row, and the whole macro's accuracy row is met with it.
