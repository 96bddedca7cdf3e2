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
     - ``accuracy`` at every corner. The 2 Vpp run at the low-resistor crossing with the trim forced to each end is not built yet.
   * - DR-2
     - IREF shunted to VSS in power-down keeps the 10 uA reference flowing from VDDA.
     - Serious
     - ``gb_bias`` opens the IREF diode link and clamps IREF to VDDA in power-down.
     - ``powerdown``, with IREF fed from VDDA through a pMOS current source and counted with VDDA and VCCD.
   * - DR-3
     - A synchronised PD never acts when CLK stops, and the shifter latches can turn the bias on while VCCD is absent.
     - Serious
     - PD and RST_N force OFF asynchronously, only the release is synchronised, CLK is gated in OFF, and the PWRON shifter has leakers that pull it to power-down without VCCD.
     - ``powerdown`` with CLK running and stopped, and the sequencer testbench in ``make test``. The run with VCCD ramping after VDDA is not built yet.
   * - DR-4
     - START sampled as a level is taken again in HOLD and resets CINT.
     - Serious
     - Two-stage synchroniser and rising-edge detector on START.
     - ``sim`` keeps START high through HOLD and reports ``hold_drift_mv``. The sequencer testbench checks it too.
   * - DR-5
     - A fixed 21 pF overflows at 7 and 8 periods.
     - Serious
     - CINT in eight banks of 6.1 pF, banks 4 to 7 switched by the latched period count.
     - Not built yet: the 8-period transistor run and the model's period sweep.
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
     - Sequencer testbench in ``make test``, ``sim``.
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
