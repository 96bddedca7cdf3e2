Corner crossings
================

The blocks' shortest benches were run once at the crossings of the specification's ranges by
``make crossings``, with the netlists of commit 4889215. The drawn cells are simulated as extracted and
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
     - 90.18
     - 116.4
     - 123.4
     - 124.3
     - 89.5
   * - lin_a_pct
     - 0.5764
     - -0.1971
     - -0.06428
     - 0.3429
     - 0.02071
   * - offset_a_ua
     - 0.145
     - 0.5233
     - 0.468
     - 0.2012
     - 0.5426
   * - supply_ua
     - 1236
     - 1240
     - 1221
     - 1214
     - 1241
   * - sat_pcas_mv
     - 68.68
     - 184.7
     - 926.1
     - 224.1
     - 756.2
   * - sat_ncas_mv
     - 100.8
     - 251
     - 308.1
     - 196.5
     - 212.9
   * - sat_sink_mv
     - 81.48
     - 83.27
     - 72.17
     - 65.61
     - 87.34
   * - cout_ff
     - 43.84
     - 44.53
     - 30.86
     - 35.82
     - 34.73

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
     - 4.931
     - 4.469
     - 3.678
     - 4.24
     - 4.256
   * - dead_time_ns_2p0
     - 2.029
     - 1.888
     - 1.544
     - 1.725
     - 1.818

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
     - -0.1134
     - -0.04436
     - -0.03298
     - -0.06469
     - -0.04829
   * - amplitude_error_pct
     - 0.1134
     - 0.04436
     - 0.03298
     - 0.06469
     - 0.04829
   * - pedestal_current_ua
     - 10.13
     - 10.32
     - 10.28
     - 10.1
     - 10.33
   * - supply_full_ua
     - 375.9
     - 401.2
     - 397.6
     - 361.4
     - 408.5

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
     - 76.78
     - 67.06
     - 67.98
     - 63.12
     - 81.29
   * - peak_bandwidth_mhz
     - 83.19
     - 110.6
     - 156.2
     - 151.4
     - 83.36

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
     - 62.64
     - 77.83
     - 86.08
     - 73.63
     - 85.22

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
     - 0.3709
     - 0.3118
     - 0.501
     - 0.37
     - 0.5009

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

