Corner crossings
================

The blocks' shortest benches were run once at the crossings of the specification's ranges by
``make crossings``, with the netlists of commit ade2286. The drawn cells are simulated as extracted and
every other block as its schematic. This file is written by ``scripts/crossings.py``.
A dash marks a figure that the run did not print, because the run failed or stopped early.

=============== =====================
Crossing        Corner
=============== =====================
ss_hot          ss, 3.0 V, 85 C, high R and C
ff_low_supply   ff, 3.0 V, 85 C, low R and C
ff_cold         ff, 3.6 V, 0 C, low R and C
ss_low_rc       ss, 3.0 V, 0 C, low R and C
ff_high_rc      ff, 3.6 V, 85 C, high R and C
=============== =====================

ota
---

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_supply
     - ff_cold
     - ss_low_rc
     - ff_high_rc
   * - gm_ua_per_v
     - 89.82
     - 116.1
     - 123.4
     - 124.4
     - 89.13
   * - lin_a_pct
     - 0.5761
     - -0.2041
     - -0.06976
     - 0.3369
     - 0.0181
   * - offset_a_ua
     - 0.1337
     - 0.5433
     - 0.4971
     - 0.1895
     - 0.5633
   * - supply_ua
     - 1236
     - 1240
     - 1220
     - 1214
     - 1241
   * - sat_pcas_mv
     - 69.64
     - 187.2
     - 927.9
     - 224.3
     - 759
   * - sat_ncas_mv
     - 101.3
     - 252.7
     - 309.1
     - 196.2
     - 214.7
   * - sat_sink_mv
     - 81.7
     - 82.89
     - 71.78
     - 65.78
     - 86.94
   * - cout_ff
     - 43.83
     - 44.51
     - 30.85
     - 35.82
     - 34.72

rect
----

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_supply
     - ff_cold
     - ss_low_rc
     - ff_high_rc
   * - dead_time_ns_0p25
     - 5.007
     - 4.496
     - 3.7
     - 4.309
     - 4.302
   * - dead_time_ns_2p0
     - 2.053
     - 1.9
     - 1.557
     - 1.751
     - 1.833

mirror
------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_supply
     - ff_cold
     - ss_low_rc
     - ff_high_rc
   * - gain_error_spread_pct
     - -0.01152
     - -0.009392
     - -0.016
     - -0.03714
     - 0.02426
   * - amplitude_error_pct
     - 0.01152
     - 0.009392
     - 0.016
     - 0.03714
     - 0.02426
   * - pedestal_current_ua
     - 10.15
     - 10.25
     - 10.21
     - 10.1
     - 10.26
   * - supply_full_ua
     - 302.8
     - 316.6
     - 313.6
     - 293.1
     - 321.4

mirror_loop
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_supply
     - ff_cold
     - ss_low_rc
     - ff_high_rc
   * - phase_margin_deg
     - 68.56
     - 61.27
     - 59.91
     - 61.16
     - 67.59

cal_loop
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_supply
     - ff_cold
     - ss_low_rc
     - ff_high_rc
   * - phase_margin_deg
     - 64.27
     - 78.43
     - 85.63
     - 71.97
     - 85.17

startup
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_supply
     - ff_cold
     - ss_low_rc
     - ff_high_rc
   * - bias_startup_us
     - 0.345
     - 0.1883
     - 0.2014
     - 0.3416
     - 0.2017

seq_cells
---------

The cells run on VCCD alone: ss_hot is ss at 85 C, ff_low_supply is ff with VCCD at 1.6 V,
ff_cold is ff at 0 C, and the two passive crossings repeat ss and ff, because the cells
have no kit resistor or capacitor.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_supply
     - ff_cold
     - ss_low_rc
     - ff_high_rc
   * - ready_rise
     - –
     - –
     - –
     - –
     - –
   * - integ_rise
     - –
     - –
     - –
     - –
     - –
   * - integ_fall
     - –
     - –
     - –
     - –
     - –
   * - valid_rise
     - –
     - –
     - –
     - –
     - –

