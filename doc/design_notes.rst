Design notes
============

These are the failures met while the circuit was built and the core was drawn, each with its cause and the fix taken. The figures come from the development runs of each block (``signoff sim`` of the block's bench, or plain ngspice decks of the same netlists), at the typical corner unless a note says otherwise, and not from CI unless a note names the CI run. Runs made before the core was drawn are on the schematic; later runs of the macro's benches simulate the drawn cells as extracted, and a note says which.

Rectifier and bias
------------------

Rectifier rest current far too low
   With VB1 at 1.62 V and VLIFT at 0.5 V, each rectifier device carried 4.5 nA instead of 0.2 uA. M1's source sits near 1.0 V, and body effect adds about 0.15 V to its threshold. VB1 is now made by the replica in ``gb_bias``, which has the same source voltages, so it tracks body effect at every corner.

Replica offset from drain-induced barrier lowering
   The diode-connected replica M1R ran at 0.8 V drain-source against 2.1 V in the rectifier's M1, so X settled 18 mV above VREFX with no offset current, worth about 0.3 uA once the loop forces X to VREFX. M1R's drain is now lifted by 0.5 V through RSH, which carried 5 uA of its own at first (20 uA now, see the next note). The gap fell to 9 mV. A larger lift would leave MPR out of saturation at ss and 3.0 V.

Slow VB1 at ss
   With 100 kOhm in RSH, VB1 and the replica's gates (about 3 pF) charged with a 300 ns time constant, and the bias start-up at ss and 0 C took 1.11 us against the 1.0 us row. RSH is now 25 kOhm carrying 20 uA, which keeps the 0.5 V lift, and the start-up at ss is 0.73 us.

Lift node that cannot sink
   VLIFT must sink the dumped half-waves, up to 100 uA, at about 0.45 V. A diode-connected device needs an impractical width to sit that low, and a pMOS follower cannot go below its own threshold. VLIFT is now a flipped voltage follower whose reference is 20 uA through 22.5 kOhm, with 2 pF as its dominant pole. The ripple is 16 mV at a 100 uA full-wave dump.

Bias start-up longer than WAKE at ss
   The replica loop charged VB1 with only the 10 uA that M1R takes at rest, into about 2.1 pF (CB1 and M1R's gate), so the start-up took 0.55 us at tt and 0.73 us at ss against the 0.5 us of WAKE. A 40 uA boost now feeds VB1 from PWRON until a detector stack (five fingers each of M1 and M2) draws about 0.08 uA. The startup bench gives 0.22, 0.38 and 0.18 us at tt, ss and ff in the CI run of commit 4bb31dc, with the core extracted. VB1 overshoots by up to 0.2 V, because the detector's mirror node starts from VDDA, and M1R takes it back within 50 ns.

Boost detector that chattered
   The first two detectors tripped too close to the final VB1 at ss, so the boost switched on and off every 0.2 us. The detector stack's drain sits far below M1R's, so through DIBL it carries about half of M1R's current per finger. A 1:8 mirror into a 0.6 uA load trips reliably.

Preset held through WAKE
   The zero-trim level of each calibration loop comes from the bias, so it is 0 V in OFF and rises during WAKE. A hold capacitor released at the start of WAKE would keep 0 V and start CAL at the end of the trim range. PRESET is therefore asserted in OFF and WAKE, and the capacitor follows the reference until CAL starts. The loops stay open in WAKE as the review asked.

Transconductor
--------------

Gm lost to body effect
   The first transconductor put each input device in an isolated p-well tied to its source, which needs a deep n-well and its junction, outside the four devices that the macro may use. With the bulks tied to VSS the source follower gain of the input pair drops to about 0.84, and the whole macro's full scale fell from 0.946 V (with an ideal Gm of 100 uA/V) to 0.884 V (with an earlier netlist whose halves were 19.6 um). In the netlist now used the degeneration halves were shortened from 19.05 um to 14.1 um, and the full scale at tt is 0.985 V in the CI run of commit 49ed3c9. An earlier variant with the bulks on VSS gave 0.109 % accuracy at tt, so the added body-effect nonlinearity is small against the 0.4 % limit.

Gain-boosted cascodes dropped
   Gain-boosted output cascodes were tried to lower the output capacitance. They gave 36 to 49 fF against 33 to 35 fF for plain cascodes and peaked badly between 30 and 60 MHz, so plain cascodes were kept.

Offset spread near the trim range
   With a 120 uA nMOS reference for the pMOS tops, a 24-sample mismatch run of the transconductor alone gave an output offset sigma of 4.7 uA, about 14 uA at 3 sigma against the 15 uA trim range. A 240 uA reference brought it to 3.55 uA at the cost of 110 uA more supply, and the macro uses that version. Both runs had the input pair in isolated wells; the spread with the bulks on VSS comes from the offset bench after calibration.

Compression above its budget line
   The degenerated pair alone compresses 0.18 % at 2 Vpp at tt with its outputs held (ota bench, with the bulks on VSS; third harmonic at -58.7 dB), against the 0.03 % line of the accuracy budget. With the input pair in isolated wells it was 0.18 to 0.33 % over the corners. A sweep of the input device from 50 to 800 um wide and 0.5 to 2 um long did not change it much, because the 300 uA tail and the 10 kOhm degeneration set it. The whole-macro accuracy in the CI run of commit 49ed3c9 is 0.104 % at tt and at most 0.120 % at ff, within the 0.4 % row, so the budget line and the linearisation of the input stage are left open.

Integrator
----------

Reset too slow for one IDLE period
   Back-to-back conversions leave one period of IDLE to clear CINT. With every bank and the ADC connected (49.8 pF) and a 10 um reset switch, 1.2 V took 89 ns to fall under 0.5 mV at tt (a plain ngspice deck of ``gb_integrator`` alone), longer than the period. The reset switch is now 40 um wide and the same deck gives 26 ns. The larger switch injects more charge as it opens, so at eight periods VOUT starts each window 1.91 mV below VSS (b2b at tt, drawn cells extracted, run on commit a96f6d7). At one period count that pedestal is the same for every conversion and every amplitude, so it drops out of the line fit.

Level shifters
--------------

Crowbar current while VCCD is absent
   The VCCD ramp run (VCCD rising 1 us after VDDA, PD high) drew 776 uA at tt and 1153 uA at ff and 85 C from VDDA before VCCD came up. Only the power shifter had its leakers on, so in the other nine the internal node floated near 1.0 V and both devices of the output stage conducted, about 86 uA each. Leakers left on in every shifter would draw a few uA in each shifter whose input is high, and PRESET, RESET and the four banks are high in OFF. A small sense (``gb_vccd_sense``) now turns every shifter's leakers on only while VCCD is absent. Its first version pulled its node up through one long pMOS, which drew 1.4 uA from VDDA at all times and raised the power-down current at tt and 85 C from 0.59 to 1.65 uA. The pull-up is now four such devices in series with a latching pMOS, which draws about 0.34 uA. The VCCD ramp run (``make vccd-ramp``, core extracted) then gives 0.45 uA at tt and 0.35 uA at ff and 85 C while VCCD is absent, and the wake after it is 1.68 us at both.

Unequal rise and fall delays
   The first shifter rose in 0.35 ns and fell in 1.23 ns, because the falling path goes through the input inverter and the weak cross-coupled pMOS. The cross-coupled pair was made stronger (W = 2 um, L = 0.5 um) and the out driver was skewed to a low threshold. The delays are now 0.69 ns and 0.71 ns (out) and 0.61 ns and 0.63 ns (outb) into 60 fF.

Mirror
------

Low loop gain
   The first mirror opamp was a plain two-stage with a pMOS mirror load, and its loop gain was only about 45 dB. With the inputs 0.04 V below VDDA, the pair had 0.66 V across it, where the 5 V devices have low output resistance. A folded-cascode first stage now puts about 1.4 V across the pair.

Positive feedback
   The first folded version showed a negative real loop gain at low frequency, because folding inverts the polarity of a plain pair. The pair's gates were swapped so that IN is on the output side.

Amplitude-dependent error of -0.144 %
   The tail node follows the 0.4 V input common mode. The tail device's drain capacitance and its gate-drain coupling into IB modulated the tail current at the signal rate, and the pair's imbalance of about 115 mV turned that into a DC error. An ideal tail source gave +0.003 %. Bias units at L = 1 um and a small cascoded tail brought it to -0.016 %.

Folding sources below the tail
   After the pMOS unit changed, the folding sources gave 37 uA against a 40 uA tail, so a cascode could cut off while slewing. They were raised to about 46 uA.

Unbinned pMOS length
   A pMOS at L = 30 um has no model bin (the longest is 20.2 um), and ngspice stopped with "could not find a valid modelname". L is now 20 um.

Thin tail margin
   The tail source had only 0.1 V of margin at ss. A longer cascode bias diode fixed it.

MO gate floating in power-down
   Nothing held the output device's gate once the bias line was clamped. A sense device on IB now drives clamps on the second stage and the output, and draws about 0.5 uA while the opamp runs.

Drawn core
----------

Wire ends past a pad
   The first DRC of the mirror opamp failed on met2 spacing beside the output clamp's track, because ``wire()`` extends each end by half the wire width and a wire started at a pad's edge reached 160 nm beyond it. Every route now starts at the centre of a contact column.

Latch-up tap distance in the folding sources
   Magic flagged LU.3 (p-diffusion more than 15 um from an n-tap) in the 12.5 um tall folding-source fingers while the n-well had taps only at its top and bottom. A third n-tap row between the cascodes and the folding sources fixed it.

Sequencer
---------

Outputs reported undriven
   Yosys flagged every output because the kit cells were unknown to it. The Liberty file is now read with ``read_liberty -lib`` before synthesis.

Tie cell
   The release synchroniser's constant-1 input made a ``conb`` cell. It is now fed from the powered signal.

Reset test with unknown outputs
   Holding RST_N low from time 0 raced the always blocks in Icarus. The testbench now powers up with unknown flip-flops and asserts RST_N at 1 ns.

Gate-level checks too early
   At 1 to 2 ns after an edge, the unit cell delays had not settled. Every check now samples 5 ns after the edge.

Transient settings on the kit cells
   A 20 ps step ran for over 10 minutes. A 10 ns step made flip-flops miss edges, and trapezoidal integration at a 1 ns step made outputs ring until the counter once loaded 8 instead of 0. Every deck that simulates the cells now uses Gear with a 1 ns maximum step. The whole-macro ``sim`` run went from 12 minutes to under 3 minutes with the same full scale.

Slow gated clock
   The clock gate as an ``and2_0`` driving 22 flip-flops had a 0.7 ns edge. It is forced to ``and2_4``.

START latency that depended on the phase
   The first sequencer started a 4-period IDLE count on a START taken in HOLD, but from a settled IDLE that count had already run out, so the window opened 4 edges after the first sample of START from IDLE and 7 from HOLD (RTL testbench). The count is gone. A START taken in IDLE or HOLD now gives exactly one IDLE period and one ARM period, so the window opens 4 edges after the first sample from both.

Banks cut during the reset and in OFF
   BANK was loaded from PERIODS on the edge that took START in IDLE and reset to 0000, so banks were deselected while CINT was being reset and were left unconnected in OFF, where they could keep old charge. BANK is now a register of its own, set to 1111 asynchronously in OFF, loaded from the held count only on the edge into ARM, and set back to 1111 on the edge out of HOLD. A change of the held count therefore never glitches a bank switch.

Hold window of the cell bench on the VALID edge
   With VALID one period after the window, VALID rose at 2750.6 ns in the seq_cells run at tt, on the first point of the bench's HOLD window, and the deck reported its HOLD levels as not measured. The window now starts at 2.85 us and the run ends at 3.4 us.

Calibration loop too slow
   The first error amplifier (W/L = 4/1 um) gave a loop crossover of only 2.7 MHz at tt, under the 4 MHz that the review asks for. The input pair is now W/L = 8/0.5 um, the same 4 um2 for matching, in weak inversion. In the CI run of commit 49ed3c9 the crossover is 4.86, 8.07 and 4.35 MHz at tt, ss and ff, with 78.1, 51.7 and 81.3 degrees of margin. A smaller degeneration in the trim pair (45 kOhm) also raised the crossover but, with an earlier transconductor, left only 54 degrees at ss, so 60 kOhm was kept.

Benches
-------

Two runs in one deck
   The power-down deck measured the current with the clock running, then ran again with it stopped, and the second run's plot no longer held the first figure. Each run now writes its figure to a file, and ``scripts/worst_case.py`` picks the worse one. That script has its own tests.

Bias lines shared by two copies
   The cx bench first put a second rectifier pair with its own error amplifiers on the same bias lines as the first. Each line then fed two tails, the trim currents halved, and the first copy carried an offset current that raised its conductance at X from 16 uS to 176 uS. The second copy now has lines of its own from ideal 10 uA sources.

Netlist overwritten before a commit
   The transconductor netlist in ``spice/`` was written again by its block's own design runs after it had been edited for the bulks on VSS, and one commit took in a version with isolated wells while its message said otherwise. The netlist now used was converted once more, checked at tt (full scale, offset, node capacitance), and run through CI before its figures went into the documents.

Averaging window after the end of the run
   The offset deck averaged over a window that ended after the run, and signoff reported the measure as exactly 0. The window now ends at the last time point.

Rectifier currents probed by device name
   The wake and offset decks read the offset current as M2's drain current less M1's, by the names of the rectifier devices. Once the drawn pair is simulated as extracted, its devices are renumbered and split into fingers, so those names no longer exist. The decks now take the same current as the transconductor's output current into X (its pMOS cascode current less its nMOS cascode current), which is what M2 dumps less what M1 draws on average. On the schematic at tt both gave -0.0772 uA for side A.

Back-to-back reset judged against VSS
   The first back-to-back figure was VOUT against VSS as each window opens. It read -1.82 mV at every window, the first one after a long reset included, because it is the reset switch's charge injection (b2b at tt). The row now takes each later window against the first, which is what the one IDLE period leaves of the result before (0.0018 mV at tt), and the deck still prints VOUT against VSS for each window.

Vector element in an echo
   ngspice does not expand ``$&changes[k-1]`` inside ``echo``, so the first back-to-back run stopped with an error. The value is copied to a plain vector first.

Power-down tail after a conversion
   After PD in HOLD at the end of a 2 Vpp conversion the macro drew 0.41 uA at tt and 0 C, 0.59 uA at tt and 85 C and 0.65 uA at ff and 85 C, averaged 1 to 2 us after PD, against 0.04 uA or less after a first power-up. Most of it (about 70 % of the VDDA current at tt) came from ``gpt``, the gate line of the transconductor's pMOS top sources, and the rest from its cascode gate lines ``vbp`` and ``vbp2`` (held by 1 pF each) and the calibration loops' ``pt``. With the bias lines clamped, these diode nodes rise toward VDDA only through their own diodes' subthreshold current, and the mirrored arrays draw that decaying current. After a first power-up they start at VDDA, which is why that case showed no tail. Each now has a pMOS clamp to VDDA gated by PWRON. With the clamps and the VCCD sense, the powerdown bench at tt and 85 C gives 0.35 uA after a first power-up and 0.59 uA after a conversion. The remaining 0.24 uA of tail was not traced to its node.

Miller fault that opened the loop
   The first planted fault of the mirror opamp drew the smaller Miller capacitor at the old corner, clear of the wire from the zero resistor. The compensation branch was then open, the loop gain stayed under 1 and the bench gave no value, which is no catch. The smaller capacitor is now placed on that wire, and the loop keeps 12 deg of margin at tt with the fault.

Offset samples that filled CI
   The offset deck ran with a 0.1 ns step limit, and each of its 30 samples took about 2 minutes, more than any other group of runs in CI. Its figure is the average offset current over the last period, so the step limit is now 0.5 ns. Two fixed-seed samples at tt gave -0.1459 and -0.0537 uA (side A) and -0.2332 and -0.0876 uA (side B) with 0.1 ns, and -0.1459 and -0.0521 uA and -0.2332 and -0.0867 uA with 0.5 ns, in 24 s a sample instead of 120 s (``signoff sim`` of the offset bench with two samples, extracted core).

CI over its half hour
   The CI run of commit 5420d47 took 34 min 41 s, of which 30.8 min were the macro's rows. The powerdown bench alone took 38 % of the simulation time (six runs of about 14 min), and the back-to-back bench, whose rows are the project's own, starts last because signoff schedules the benches in the order of the rows. With KLU in place of Sparse, the powerdown deck at tt and 85 C took 772 s against 885 s and gave the same four currents to within 2 pA, and the wake deck took 264 s against 304 s with the same wake time (plain ngspice runs of the CI run's decks, side by side). In a CI run with KLU for every deck (commit a92d54b, stopped before its end) the sim, wake, powerdown, startup and model_check runs were 13 to 40 % shorter, but the accuracy runs took 1273 to 1432 s against 769 to 833 s, and the back-to-back runs had not finished after 15 min against 7.5 min. The accuracy and b2b decks therefore select Sparse themselves. The CI run of commit 6cb5af9 then took 31 min 28 s, with 27.4 min for the macro's rows, and gave the same figures as the run of 5420d47 except model_agreement, which moved by up to 0.02 %. The accuracy figure at ss also moved with the solver, from 0.1049 % to 0.1151 % (tt and ff within 0.0005 %), which shows how finely the fit resolves its 0.4 % limit.

Logic bench refused at the crossing corners
   The crossing corners set VDDA as well, and ``signoff sim`` refuses a deck that never uses ``{vdd}``, which the sequencer's cell bench does not, since it runs on VCCD alone. ``scripts/crossings.py`` runs that bench from the macro's own corners with ``--at`` for temperature and VCCD instead, and the two passive crossings repeat the plain corners.

Division by zero at power-up
   The wake bench divided READY by VCCD to get a level independent of the corner, and VCCD is zero at the first time point of a power-up. The divisor now has 1 mV added.

Model and flow
--------------

Block parameters overridden by the deck's defaults
   The model check first passed the rectifier run its peak current as a ``.param`` line above the deck's own default of 100 uA. ngspice takes the last ``.param`` of a name, so the run used 100 uA, not the 104.9 uA of the transconductor run. Against the larger ideal, the dead charge came out as 150 fC a turn-on where 20 fC is right, and the model's full scale was 3.3 % below the transistors (model_check at tt, extracted core). The script now puts its parameters after the deck's defaults, just before ``.control``, and the agreement at tt is 0.82 %.

No ceiling seen at D
   The first mirror run held D directly and found the output current flat up to 2.9 V, because the limit of VOUT is the nMOS steering switch, not MO. The block run now reads the mirror through the steering switch with VOUT held, and the ceiling comes out at 1.95 V at tt (``signoff sim`` of model_check at tt, with the drawn opamp and ratio extracted).

Model reader beyond Icarus
   The first parameter reader of the detector model kept the names in an associative array, passed each rectifier's charge through an ``inout`` argument of a function, and named a variable ``before``. Icarus 13 supports neither of the first two, and ``before`` is a keyword of SystemVerilog, so the model did not compile. The reader now keeps a bit for each of its twelve names, the rectifier is a task with an ``inout`` argument, and the variable is renamed.

Flow stopped at its last step
   The stock ``finish`` step hung. Its picture step stopped on a clock-tree dummy load whose output has no net (GUI-0111), and openroad never exited. The tree is now built without dummy loads (``-dont_use_dummy_load`` in ``CTS_ARGS``), and ``finish`` completes in seconds.

Synchroniser inputs left unconstrained
   The first constraints bounded RST_N, PD and START with ``set_max_delay`` alone. OpenSTA's ``check_setup`` then reported the first stages of the release and START synchronisers as unconstrained, and the RST_N bound ran through the clock gate into the dummy load. A zero input delay on those ports gives the bound a clock and fixed both.

Tie cell refused by the netlist writer
   A START synchroniser cut to one stage, tried as the planted logic fault, leaves the last flip-flop unused. Yosys then ties the dangling net with a ``conb_1`` that uses only one of its two outputs, and ``hilomap`` gives that cell no port directions, so ``scripts/netlist_to_spice.py`` stopped with "leaves pin HI unconnected". The writer now leaves a tie cell's unused output open, as it does for any output. The planted logic fault is an inverted edge detector, which was written while the writer still refused the tie cell.

String compare in Icarus
   Icarus 13 compiles a ``case`` on a ``string`` but fails it at run time ("%cmp/u operand width mismatch") and matches nothing, so the sequencer bench's first parameter reader gave an expected VOUT of 0 V. Both parameter readers compare names with ``==`` instead.

Held count taken for the next one
   The first cut of the sequencer bench expected BANK to follow the new conversion's count from the edge that takes START, and flagged the previous count. BANK keeps the held count through HOLD by design and changes on the edge into ARM, so the bench now expects the held count until ARM and the new count from ARM on.

Signal path drawn, model and noise
----------------------------------

Noise spectra never written
   The first noise deck set the spectrum's file name after ``op`` had made a new plot, and ``noise`` then made two more, so the name was no longer visible and ``wrdata`` found no vector in the integrated plot it was left on. Every run lost its 24 spectra. The deck now computes the name in the ``const`` plot before the analyses, returns to ``const`` after each one, and writes the spectrum from the plot before the integrated one.

Coupling under the MIM top plates
   With a full met4 plate over each integrator unit, Magic put 264 fF between each bank's bottom plate and VOUT, 4.3 % of a bank, though the MIM's top plate shields met4 from met3. Each unit's top plate is now contacted by a met4 comb of five stripes and a spine, which gives 143 fF a bank and cuts the cell's wiring capacitance from 3085 to 2107 fF (``signoff run signoff/gopburst_integ.toml --only drc,lvs,pex``). Three stripes gave 101 fF a bank but raised VOUT's capacitance to VSS from 90 to 139 fF, which the later peak-detect mode would hold its result on.

Merged via3 cuts in the comb
   The first comb put via3 cuts under the spine as well as under the stripes, and where they met the cuts merged into over-long ones (1200 errors of via3.1_b in KLayout's deck). Cuts now sit only under the stripes.

Bank fault that no longer reached the macro
   The planted fault that wired bank 4's switch to bank 3's select line changed only the integrator's schematic. Once the integrator is drawn, the macro's benches simulate its extraction, so the fault would only break the layout's match and never move the model's figure. Drawing the same slip needs a jumper across the switch rows and a floating label for the unused select line, which is not a slip that a layout would show. The fault is now a wrong entry in the drawn cell's placement table, with the schematic edited to match so that LVS passes: one unit of bank 3 sits on bank 4, and CINT at four periods is a unit short.

Half units off their bias line
   In the first drawn transconductor the gate bar of the two 5.5 um sink half units sat at the half units' own height and missed the ib3 strip of their row. The layout picture showed it before LVS did. Every row now draws its gate bars at one common height.

Input row beyond the latch-up distance
   The input pair's row lay more than 15 um from a substrate tap (LU.2 in KLayout's deck). A tap strip now runs over the row.

Clamp contact on its own gate
   The gpt clamp's contact column crossed its own gate strip, which shorted gpt to PWRON in LVS. The clamps' gate bars are raised, and gpt reaches the clamp on a met2 line of its own.

Clamp drains left open
   The vias that bring the bias lines down skipped the diode transistors' drains, so the clamps on vbp and vbp2 had open drains in the extraction. The vias now land on every strip of the line.

Decoupling plates off VSS
   The two right-hand decoupling capacitors kept their lower plates off VSS, because the tab was placed for the 22.4 um plate and missed the narrower 15.8 um one. The tab now follows each plate's edge.

Decoupling plates too close
   The stacked MIM plates were 1.06 um apart, and a via and the VDDA column came within 0.85 um and 0.52 um of a plate (capm.11 and capm.2b). The spacings are widened.

Offset probes lost in the extraction
   The offset, wake and back-to-back benches read the offset current as the difference of the output cascodes' drain currents, by device name. The extraction renumbers the drawn transconductor's devices, so every offset sample failed with "no such vector offset_a". The analog top now has a 0 V source at each transconductor output, and the benches read its current. On the schematic both readings agree within 2 pA at the end of the wake bench at tt, with the same sign. The ``ota`` block bench still reads device currents by name, so ``make ota``, ``make trim-ends`` and its part of ``make crossings`` run on the schematic.

Model high by 0.8 to 1.0 %
   The model read 0.81 to 1.00 % above the transistors at every corner. A copy of the analog path with an ammeter between each pair of stages showed the transconductor and rectifiers within 0.04 % of the model and VOUT within 0.07 % just before the window closed, and then a step of -7.3 mV at tt as the window closed. The INTEG shifter's complementary output rises about 0.18 ns before the true output falls, so the dump device pulls D to VSS while the steering device still joins it to VOUT. The step depends on VOUT (-1.9 mV at 0.11 V, -7.1 mV at 1.1 V, steer_close block run at tt). The model now takes the step as a cubic in VOUT from that block run. Two smaller terms were missing as well and are now measured: the mirror's own capacitance at D (33 fF), which rides on VOUT through the window, and the coupling between the selected and the deselected banks' bottom plates in the drawn integrator (about 55 fF at four banks). The hand-over itself is left as it is. A break-before-make hand-over would remove a VOUT-dependent error from the accuracy too, and is the next change to the steering pair.

Dead charge that grows with the peak
   The model withheld one dead charge at every amplitude. rect_dead runs at four peaks show the charge rising with the peak current, from 11.1 fC at 13 uA to 21.4 fC at 105 uA at tt, so neither a law in 1/Ipk (which falls) nor a power law (whose exponent drifts from 0.41 to 0.24) fits. A logarithmic law q0 + k ln(Ipk/Ipk0) fits within 0.07 fC at tt and 0.14 fC at ff. The model sets each turn-on's charge from the peak of the lobe that the same side dumped just before.

Block runs outside the sign-off header
   A first wrapper that ran the block decks without signoff's .spiceinit gave 56.7 fF for the transconductor's output capacitance at ff against 52.9 fF through signoff. Every model figure is now taken through signoff's header and netlists.

Peak-detect mode
----------------

The notes below come from ``signoff sim`` runs of the peak, peak_track, mirror_loop and sequencer benches at tt during the peak mode's development, on the schematic of gb_peak and, for the macro benches, the drawn cells extracted.

PEAK and TRACK span, and one steering device more
   The plan's phase table sends D back to the dump in HOLD. That needs a third control beside PEAK and TRACK and a third level shifter. PEAK now spans ARM to the end of HOLD, D stays on RPK through HOLD, and the window's close only drops TRACK, so two shifters suffice and the close hands nothing over in peak mode. Banks 1 to 3 are deselected by PEAK in the analog top, since the sequencer sets BANK to 0000 in peak mode.

Bias switched with the window
   The first detector switched its bias line with TRACK. The tail's gate line carries about 1 pF, and it took over 100 ns to settle from the 10 uA line, longer than a one-period window. The bias lines now stay up while the macro is powered, and PEAK switches the branches from ARM on.

Tail switched at the window kicked VOUT
   With the tail switched at the window's opening, the pair's common node swung and kicked VOUT up to about 0.6 V through the one-way device before the loop took hold. The tail is switched by PEAK from ARM, one period before the window, and the output is held off by TRACK until the window opens.

Creep after small crests
   After a 0.25 Vpp crest VOUT kept creeping up in HOLD, because the output mirror leaked with NN only a little below its threshold. The offset current that holds the one-way device off at balance is now 20 uA, and the clamp device MPC is narrow (2 um), so the clamp holds NN further from conduction and MPD leaks little at 85 C.

Static gain of 39
   With a fixed offset current against M2's copy alone, the amplifier's static gain on a slow ramp was 39, since the tail current moves with the input level through the tail's channel-length modulation and M2's copy follows it. M1's current is now returned to NN (MN4, MP1D, MP1C), so NN carries the pair's difference and the tail's drift cancels. The gain is 780 at tt, 1101 at ss and 379 at ff (peak bench, schematic of gb_peak).

Copy of M2 overpowered the hold in ARM
   In ARM the pair sees PR far above VOUT, M2 takes the whole tail, and MN3's copy pulled NN down against the hold device MCNN, so the one-way device charged VOUT before the window. MN3 now reaches NN through a switch on TRACK (MSN3).

Block bench stopped with timestep too small
   The peak bench with KLU and ideal B-source steps in its controls stopped with "timestep too small" at the first crest. The controls are now PWL pulses with 100 ps edges and the bench solves with Sparse.

Held overshoot in the model's block run
   The first peak_track run stepped the mirror's input from level to level. The detector holds the highest point of any overshoot, and the step from reset overshot by about 0.12 V, so the first level read 20 mV above the line through the others and the line fit left a 9.8 mV residual. The levels are now reached by 100 ns ramps, and only the last, 10 uA step gives the tracking time constant.

Mirror too slow for a crest
   The mirror loop crossed over at 24 to 41 MHz, which loses several per cent of a crest (DR-29). The opamp's input pair is now 16 um wide, near weak inversion for the most transconductance from its 20 uA, and the second stage runs at about 110 to 140 uA on shorter devices (M7 l = 0.5 um, M6 l = 1 um), with the zero resistor at about 5 kOhm. The closed-loop bandwidth with MO on RPK is 122.7, 115.9 and 115.9 MHz at tt, ss and ff and the phase margin 73.0, 77.7 and 67.5 degrees (gopburst_mirror run of this session on the extracted opamp and ratio).

Held peak drooping at ff
   The first peak_sim run at ff lost 1.28 mV in the microsecond after VALID against the 1 mV row, though the devices on VOUT leak only about 0.9 nA there (0.11 mV on bank 0 and the ADC's capacitor). In peak mode seven banks are deselected, and each one's bottom plate floats at nearly VOUT, since it was released at reset and followed VOUT up. Its off switch leaks that plate to VSS, and the charge comes from VOUT through the bank's MIM. The drawn switches were eight 2.5 um fingers at 0.5 um, and a narrow short finger leaks about 2.6 times more per um than a 20 um device (0.86 against 0.33 nA per bank at 0.93 V and 85 C, single devices at ff). Each switch is now four 10 um fingers at 1 um, the same width over length, and leaks 0.24 nA. A hold test of the extracted integrator at ff with VOUT at 0.95 V drew 6.8 nA before and 2.5 nA after, and peak_sim at ff gives -0.69 mV.

Bank switches cut off from their spines
   The first drawing of the wider bank switches kept the bank spines, which run only between each bank's two tracks near the grid's centre. At the 13.5 um pitch that four 10 um fingers need, the outer switches' stubs fell beyond their spines, and LVS found 29 nets in the layout against 26 in the schematic (a gopburst_integ run during the peak mode's development, drc, lvs and pex only). Each spine now runs on to its switch's stub where the stub lies beyond the tracks, and DRC, LVS and extraction pass.

Window's start moved by the wider bank switches
   With the wider bank switches, their channel charge at ARM took VOUT to about -27 mV before the window, against -7 mV with the old switches, and that level moved by 1 mV over the amplitudes, since the input is connected in ARM (peak_accuracy in the CI run of commit 91f2dcc at tt). The held crest does not depend on where VOUT starts: 0.9675 V against 0.9670 V at tt, in two runs of the analog path that differ only in the integrator. The peak-mode benches read the change from ARM, though, and the model has no such step, so model_peak_agreement read -2.3 % at ff in that CI run. The peak-mode benches and model_check now read the change from the reset level, 5 ns before ARM, since peak_fullscale is the change from reset.

No power-down clamp in the first detector
   The first gb_peak left its pMOS bias line floating in power-down, where the clamped IB line leaves MPB's diode with no current and the 240 uA tail source and the offset source at whatever their leakage sets. It now takes PWRON and clamps that line to VDDA like the other blocks' clamps, and the power-down bench's fourth case is a peak conversion with CLK stopped in HOLD: 0.59 uA at tt and 85 C, the worst of the four cases by 3 nA (powerdown run of this session at tt, drawn cells extracted).

Analog path run without its ramp parameter
   The first model_check with the peak-mode transistor run stopped, since its deck left out the tramp parameter that the supply fixture uses, and ngspice gave no figure. The deck now sets it, and model_check fails rather than print a figure when a run stops, as it did here.

Tracking time constant taken through the mirror
   peak_track first took the tracking time constant as the rise time of VOUT after an input step, 5.8 ns at tt. Most of it is the mirror's delay, which shifts a crest and does not lower it, and the model then lost 2.2 % of the crest against the transistors (model_check at tt). The time constant is now VOUT's lag behind PR, and the model reads within 0.1 % of the transistors at tt.

Third device on D's strip
   The integrator's D strip is shared by the reset-side steering device and the dump device. The peak-mode steering device makes three devices and four odd nets on one strip, which a single diffusion cannot hold. The dump pair now sits on its own diffusion, and a met2 line joins the two parts of D. The planted bank-3 fault's patch moved by two lines with it and was regenerated.

Sequencer bench read VOUT a step late
   The testbench around the model read VOUT one model step after VALID, which hid a planted slip in the window-closing guard. The guard is now also tested with ``+with_integ=1``. Icarus gave a "sorry" warning on a constant bit-select, so the window length is taken with a mask.

CI time with the peak rows
   The first CI run with the peak rows took 48 min on a clean clone of commit 91f2dcc, 37 min of it in the macro's benches, which kept all eight cores busy, and 10 min in its four planted faults, which run one after another. The accuracy and peak_accuracy decks capped ngspice's step at 0.1 ns, and each ran about 15 min a corner. At 0.2 ns they take 7.7 and 8.7 min at tt, and give 0.0813 against 0.0809 % and 0.543 against 0.536 % (runs at tt during the peak mode's development, drawn cells extracted), each point within 0.002 % of full scale in integrate mode and 0.04 mV in peak mode, so both now run at 0.2 ns. The CI run of commit 12b603c still took 48 min (38 min of benches, 9 min of faults): its benches start in the order of the rows that use them, and the last of them, mode_memory, started 29 to 31 min into the run and took about 8 min, so the saving went to idle cores at the end. Bringing CI within 30 min is planned work.

Window hand-over and the rest of the analog path drawn
------------------------------------------------------

These notes come from ``signoff sim`` runs and plain ngspice runs of the same netlists at tt unless a note names another corner. The macro runs simulate the drawn cells as extracted; the level shifters, the window shifters, the VCCD sense and gb_peak are schematics.

Steering and dump devices on together at the close
   The INTEG shifter's two outputs come from opposite sides of its latch, so the complement rose about 0.18 ns before the true output fell, and VOUT lost 1.49 mV at 0.11 V to 5.83 mV at 1.11 V through the steering and dump devices together (steer_close in the CI run of commit 12b603c). The INTEG and PEAK shifters are now gb_window_shifter, whose complement is NOR(out, nb): it rises only once the true output has fallen, so the steering device opens before the dump device closes. The step that is left is the steering device's channel charge, -1.45 mV at 0.11 V to -0.73 mV at 1.51 V, and its departure from a straight line through the levels fell from 1.11, 1.28 and 0.99 mV to 0.018, 0.023 and 0.016 mV at tt, ss and ff (steer_close on the extracted integrator and mirror of commit 12a4ea0). Accuracy at tt went from 0.081 to 0.036 % (CI run of commit 4889215).

First NOR too quick
   The first NOR, with 8 um series pMOS against a 4 um nMOS on out, opened a gap of only 58, 80 and 43 ps at tt, ss and ff between the true output falling through 1.0 V and the complement rising through 0.7 V. The series pMOS are now 4 um and the nMOS on out 8 um, so the NOR trips lower on out, and the gap is 101, 134 and 82 ps. With VOUT at 0.1 V, D peaks at 0.113, 0.111 and 0.116 V while it floats, and the dump then takes it.

Noise bench lost its loop counter
   The held-noise part of the noise bench counted its two loops with a ``let`` vector, which lives in the plot that is current when it is made. Each ``noise`` command makes new plots, so the counter was gone after the first loop and ngspice stopped with "no such variable". The loop is now a ``foreach`` over a shell variable.

Mirror start-up deck drove MO into triode
   The first start-up record fed 110 uA into every bank for 1 us, and VOUT reached the mirror's ceiling, so MO's current fell to 16 uA and never settled. The record now starts the mirror into the dump, as at power-up, at the cusp and at 110 uA, and into every bank at the cusp only.

Startup bench reading the bias's devices by name
   The macro's startup bench read each bias branch from its device's drain current, and the drawn bias's devices are renumbered in its extraction, so ngspice found none of them. The analog top now has a 0 V probe in the bias's supply and in each of its eleven lines, and the bench counts those with VB1. With the drawn cells, IB7 and IB9 (the error amplifiers' tails) are the last to settle, at 0.50 us from PWRON, since each moves by more than 5 % when its loop closes at the start of CAL.

Banks 0 and 7 smaller
   A bench of the extracted integrator alone (bank_match) measures the capacitance that each bank adds at VOUT. Banks 0 and 7 add 6.242 pF against 6.287 to 6.300 pF for the others at tt, 0.64 % below the mean; the cause in the drawing is not traced. At four periods banks 0 to 3 sum to within 0.02 % of four mean banks, so the model's equal banks hold there.

Planted bank fault caught by the longest run
   The planted bank-3 fault was caught by model_agreement, so signoff reran model_check at three corners for it, 9.5 min of the CI run of commit 12b603c after every other check. The fault is now aimed at bank_match, which runs in a few seconds and sees bank 3 a quarter short and bank 4 a quarter over.

Power-down cases without a reset
   The power-down bench parses the macro again at each of its three resets, and a first measurement put the parse of the macro at about 90 s. A copy that changed its sources with ``alter`` instead ran 584 and 566 s at tt, 0 and 85 C, against 587 and 572 s in CI with the resets, with the same currents to 0.001 uA, so the resets cost little and the bench was left as it was. Nor can its cases average over a shorter wait: from 0.5 to 1 us after PD the current after a conversion is 1.06 uA at ff and 85 C, against 0.77 uA from 1 to 2 us (powerdown at ff and 85 C with both windows printed, drawn cells extracted).

Steps for the longer decks
   The accuracy deck at 0.4 ns moved each of its eight points by 0.03 mV at most against 0.2 ns and the accuracy from 0.0373 to 0.0381 %, in half the time, so it now runs at 0.4 ns. ota_accuracy at 0.2 ns moved the accuracy by 0.0014 % against 0.1 ns and runs at 0.2 ns. peak_accuracy at 0.4 ns raised every held crest by 1.1 to 1.3 mV, and model_check's two transistor runs at 0.2 ns moved the full scale by 0.21 % and the peak full scale by 0.13 % (they run at the default reltol), so those stay at 0.2 and 0.1 ns. b2b and mode_memory with the step capped at 2 ns instead of 1 ns were no faster. sim at tt with ``trtol=10`` took 254 s against 269 s and moved the full scale by 0.006 %, and with ``reltol=2e-3`` took 271 s, so both were left out.

CI time with eight drawn cells
   The first CI run with the eight drawn cells took 48 min on a clean clone of commit 4889215, with 46.7 min in the macro's benches, against 32.5 min in the CI run of commit 12a4ea0. The extracted bias brings about 140 more devices, since each finger of its two 50-finger replicas is a device of its own, and b2b at tt took 447 s against 391 s with five drawn cells (three other runs beside each). In CI each macro run took 1.5 to 3.9 times as long as beside three others. The faults took 43 s against 9.5 min. The next CI run, on commit 71b0d1f, took 40 min with 38.9 min of benches, and the one on commit 88da473 44 min with 42.9 min of benches, both with the same figures, so the time spreads by several minutes from run to run. The first run failed gopburst_mirror, whose loop bench now instantiates the integrator and the peak detector, which that configuration did not list; it now lists the drawn integrator and includes the detector's schematic.

Resistor units drawn short
   The calibration loop's RV and RT units were first drawn 0.16 um short, after the Magic tech file's ``l=l+0.16``, and LVS found both too short, since Magic extracts the drawn length. The units are drawn at 14.44 um.

Risers too close to the hold capacitor
   In the first calibration loop the met3 risers to the resistor ends lay 0.55 um from the MIM capacitor, and DRC failed capm.11 and capm.2b_a, which need 1.34 um. The capacitor moved 0.9 um.

Resistor implant per unit
   A 0.5 um resistor unit's own implant is narrower than the 1.27 um rule (rpm.1a) and too close to its neighbour's (rpm.2). One implant now covers each row of units, in the calibration loop and the input switch.

Top-level source probed as a device
   The first cal_residual run saved nothing, because ``v.vprobea#branch`` names a source inside a subcircuit, and the bench's probes are at its top level. It reads ``i(vprobea)``.

Tap gates off the CONN line
   The input switch's tap pMOS gate bar followed its own 4 um diffusion rather than the 5 um row, so its fingers missed the CONN strip and LVS reported two pMOS gates missing on CONN. The bar sits 0.3 um over the row's top, and the tap nMOS bar was lowered to clear the tap pMOS fingers (poly.2).

Switch fault that LVS saw
   A planted fault that shortened the RCN units was meant to pass LVS and move switch_isolation, but LVS compares the merged resistor length. Wire coupling would need about 60 fF from INP to GP to reach the row's limit (20 fF gave 0.051 uA at tt on the schematic), far more than a wire in a cell of 22 by 38 um, so the switch's fault shorts a GP track to the INP riser and LVS catches it.

Bias line columns shorted
   The first bias drawing shorted the IB2 and IB3, IB4 and IB5, IB7 and IB8, and IB9 and IB10 columns, since each column sat 0.3 um outward from its drain and neighbouring drains are 0.69 um apart. The columns moved 0.3 um inward.

Bias bench reference drifting
   IREF taken from the supply fixture's pMOS mirror drifted from 35 to 13 uA over the 3 us of the bias start-up bench from all nodes at zero, since that mirror starts from zero too. bias_alone_startup feeds IREF from an ideal 10 uA source.

Line currents creeping behind the shifter
   With the power-down shifter driving the clamp gates, every bias line crept by several per cent for about 2 us at ss after PWRON. The creep grew with the clamps' gate area and went away with the clamp gates tied to VSS or driven ideally; its cause in the models is not traced. bias_alone_startup drives PWRON and PWRONB at the analog level, and the macro's startup bench, which keeps the shifter, is met at 0.50 us at tt.

Planted bias fault read as unsettled
   The bias fault (RSH drawn 0.35 um wide) first made the settling script stop with "still moving", which signoff does not count as a row going from pass to fail. A signal that leaves its band in the last tenth of the run is now reported as not settled, with the run's length as a lower bound on the figure.

Peak-mode bandwidth at the hot high-resistor crossings
   With the mirror loop loaded by the peak detector on PR, ``make crossings`` gives mirror_bw_peak 83.2 MHz at ss_hot and 83.4 MHz at ff_high_rc at 23 uA through MO, against the 100 MHz of the project's own row, while tt, ss and ff give 120.0, 113.0 and 112.9 MHz and the other three crossings 110.6 to 156.2 MHz. Both failing crossings have high resistors at 85 C. The miss is listed in ``signoff/pending`` and not mended yet.

