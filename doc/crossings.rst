Corner crossings
================

The sign-off corners tie slow transistors to low supply, cold and worst-case passives, and fast transistors
to high supply, heat and best-case passives. The ranges of the specification also allow the crossings below,
which are run once outside CI by ``make crossings``. At each crossing every block bench of ``benches/cells``
runs once through the cell-bench rules of ``mk/xschem.mk``, and the ``q`` and ``stability`` benches of the
whole filter run through ``signoff sim runs/crossings.toml`` without mismatch. The q bench trims the filter
first, from its BP phase at 27 C and 1.2 V as on the tester, and then measures at the trimmed code and the
crossing's own supply and temperature. Where a crossing leaves the passives open they are typical, because
the sign-off corners already pair each transistor corner with its own passive corner.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors
     - Capacitors
     - vdd (V)
     - Temperature (C)
   * - ss_cold
     - mos_ss
     - res_typ
     - cap_typ
     - 1.08
     - -20
   * - ff_hot_low
     - mos_ff
     - res_typ
     - cap_typ
     - 1.08
     - 85
   * - ss_bcs_cold
     - mos_ss
     - res_bcs
     - cap_bcs
     - 1.08
     - -20
   * - ss_bcs_hot
     - mos_ss
     - res_bcs
     - cap_bcs
     - 1.08
     - 85
   * - ff_wcs_hot
     - mos_ff
     - res_wcs
     - cap_wcs
     - 1.32
     - 85
   * - ff_wcs_cold
     - mos_ff
     - res_wcs
     - cap_wcs
     - 1.32
     - -20

Results
-------

Trial run of ``make crossings`` on 2026-12-24, on commit a1cec54 with uncommitted changes in the work tree. It took 1.0 minutes.

Figures with a row in the specification are judged against it (q, phase_margin). The q row asks for every mismatch sample, and the crossings run the nominal circuit only. Block figures have no row and are given as they are.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Value
     - Limit
     - Status
   * - ss_cold
     - amux2
     - ron_a_max_kohm
     - 79.303
     -
     -
   * - ss_cold
     - amux2
     - ron_b_max_kohm
     - 79.303
     -
     -
   * - ss_cold
     - amux2
     - ioff_max_pa
     - 0.1232
     -
     -
   * - ss_cold
     - bias
     - load_error_max_pct
     - 0.10263
     -
     -
   * - ss_cold
     - bias
     - own_current_ua
     - 0.19984
     -
     -
   * - ss_cold
     - bias
     - vload_min_v
     - 0.35015
     -
     -
   * - ss_cold
     - bias
     - vload_max_v
     - 0.42392
     -
     -
   * - ss_cold
     - bias
     - vibias_v
     - 0.61014
     -
     -
   * - ss_cold
     - bias
     - error_max_pct
     - 0.10903
     -
     -
   * - ss_cold
     - lag_bank
     - c0_ff
     - 86.242
     -
     -
   * - ss_cold
     - lag_bank
     - c13_ff
     - 184.74
     -
     -
   * - ss_cold
     - lag_bank
     - c31_ff
     - 320.35
     -
     -
   * - ss_cold
     - lag_bank
     - step_error_pct
     - 2.0507
     -
     -
   * - ss_cold
     - lag_bank
     - c13_error_pct
     - 0.17738
     -
     -
   * - ss_cold
     - mode_decoder
     - failures
     - 0
     -
     -
   * - ss_cold
     - mode_decoder
     - idle_max_na
     - 0.495
     -
     -
   * - ss_cold
     - trim_res
     - leak_max_pa
     - 0.21834
     -
     -
   * - ss_cold
     - trim_res
     - r0_mohm
     - 6.2244
     -
     -
   * - ss_cold
     - trim_res
     - r13_mohm
     - 7.8414
     -
     -
   * - ss_cold
     - trim_res
     - r31_mohm
     - 10.096
     -
     -
   * - ss_cold
     - trim_res
     - r0_error_pct
     - -0.12219
     -
     -
   * - ss_cold
     - trim_res
     - r13_error_pct
     - -0.52287
     -
     -
   * - ss_cold
     - trim_res
     - r31_error_pct
     - -0.70929
     -
     -
   * - ss_cold
     - trim_res
     - ratio0_error_pct
     - 0.59129
     -
     -
   * - ss_cold
     - trim_res
     - ratio13_error_pct
     - 0.18775
     -
     -
   * - ss_cold
     - trim_res
     - ron_max_kohm
     - 7.4822
     -
     -
   * - ss_cold
     - vcm_divider
     - idiv_ua
     - 0.54386
     -
     -
   * - ss_cold
     - vcm_divider
     - tap_error_pct
     - -4.2791e-05
     -
     -
   * - ss_cold
     - vcm_divider
     - ztap_mohm
     - 0.49646
     -
     -
   * - ss_cold
     - q
     - q
     - 1.0137
     - 0.9 to 1.1
     - met
   * - ss_cold
     - q
     - peak_gain
     - 1.0118
     -
     -
   * - ss_cold
     - q
     - f0
     - 1009.7
     -
     -
   * - ss_cold
     - q
     - code
     - 13
     -
     -
   * - ss_cold
     - stability
     - pm1
     - 76.737
     -
     -
   * - ss_cold
     - stability
     - pm2
     - 76.824
     -
     -
   * - ss_cold
     - stability
     - pm3
     - 63.671
     -
     -
   * - ss_cold
     - stability
     - pm4
     - 74.394
     -
     -
   * - ss_cold
     - stability
     - pm_min_deg
     - 63.671
     - >= 55 deg
     - met
   * - ff_hot_low
     - amux2
     - ron_a_max_kohm
     - 3.5344
     -
     -
   * - ff_hot_low
     - amux2
     - ron_b_max_kohm
     - 3.5345
     -
     -
   * - ff_hot_low
     - amux2
     - ioff_max_pa
     - 17.323
     -
     -
   * - ff_hot_low
     - bias
     - load_error_max_pct
     - 0.0098753
     -
     -
   * - ff_hot_low
     - bias
     - own_current_ua
     - 0.19998
     -
     -
   * - ff_hot_low
     - bias
     - vload_min_v
     - 0.19154
     -
     -
   * - ff_hot_low
     - bias
     - vload_max_v
     - 0.3053
     -
     -
   * - ff_hot_low
     - bias
     - vibias_v
     - 0.54956
     -
     -
   * - ff_hot_low
     - bias
     - error_max_pct
     - 0.080056
     -
     -
   * - ff_hot_low
     - lag_bank
     - c0_ff
     - 93.495
     -
     -
   * - ff_hot_low
     - lag_bank
     - c13_ff
     - 187.35
     -
     -
   * - ff_hot_low
     - lag_bank
     - c31_ff
     - 320.47
     -
     -
   * - ff_hot_low
     - lag_bank
     - step_error_pct
     - -1.0577
     -
     -
   * - ff_hot_low
     - lag_bank
     - c13_error_pct
     - -0.70293
     -
     -
   * - ff_hot_low
     - mode_decoder
     - failures
     - 0
     -
     -
   * - ff_hot_low
     - mode_decoder
     - idle_max_na
     - 19.561
     -
     -
   * - ff_hot_low
     - trim_res
     - leak_max_pa
     - 32.173
     -
     -
   * - ff_hot_low
     - trim_res
     - r0_mohm
     - 6.3043
     -
     -
   * - ff_hot_low
     - trim_res
     - r13_mohm
     - 7.9702
     -
     -
   * - ff_hot_low
     - trim_res
     - r31_mohm
     - 10.28
     -
     -
   * - ff_hot_low
     - trim_res
     - r0_error_pct
     - 1.1607
     -
     -
   * - ff_hot_low
     - trim_res
     - r13_error_pct
     - 1.1111
     -
     -
   * - ff_hot_low
     - trim_res
     - r31_error_pct
     - 1.0971
     -
     -
   * - ff_hot_low
     - trim_res
     - ratio0_error_pct
     - 0.062912
     -
     -
   * - ff_hot_low
     - trim_res
     - ratio13_error_pct
     - 0.013766
     -
     -
   * - ff_hot_low
     - trim_res
     - ron_max_kohm
     - 0.51699
     -
     -
   * - ff_hot_low
     - vcm_divider
     - idiv_ua
     - 0.53402
     -
     -
   * - ff_hot_low
     - vcm_divider
     - tap_error_pct
     - -4.2792e-05
     -
     -
   * - ff_hot_low
     - vcm_divider
     - ztap_mohm
     - 0.50559
     -
     -
   * - ff_hot_low
     - q
     - q
     - 1.0187
     - 0.9 to 1.1
     - met
   * - ff_hot_low
     - q
     - peak_gain
     - 1.02
     -
     -
   * - ff_hot_low
     - q
     - f0
     - 990.15
     -
     -
   * - ff_hot_low
     - q
     - code
     - 13
     -
     -
   * - ff_hot_low
     - stability
     - pm1
     - 78.771
     -
     -
   * - ff_hot_low
     - stability
     - pm2
     - 78.513
     -
     -
   * - ff_hot_low
     - stability
     - pm3
     - 65.327
     -
     -
   * - ff_hot_low
     - stability
     - pm4
     - 76.773
     -
     -
   * - ff_hot_low
     - stability
     - pm_min_deg
     - 65.327
     - >= 55 deg
     - met
   * - ss_bcs_cold
     - amux2
     - ron_a_max_kohm
     - 79.303
     -
     -
   * - ss_bcs_cold
     - amux2
     - ron_b_max_kohm
     - 79.303
     -
     -
   * - ss_bcs_cold
     - amux2
     - ioff_max_pa
     - 0.1232
     -
     -
   * - ss_bcs_cold
     - bias
     - load_error_max_pct
     - 0.10263
     -
     -
   * - ss_bcs_cold
     - bias
     - own_current_ua
     - 0.19984
     -
     -
   * - ss_bcs_cold
     - bias
     - vload_min_v
     - 0.35015
     -
     -
   * - ss_bcs_cold
     - bias
     - vload_max_v
     - 0.42392
     -
     -
   * - ss_bcs_cold
     - bias
     - vibias_v
     - 0.61014
     -
     -
   * - ss_bcs_cold
     - bias
     - error_max_pct
     - 0.10903
     -
     -
   * - ss_bcs_cold
     - lag_bank
     - c0_ff
     - 77.738
     -
     -
   * - ss_bcs_cold
     - lag_bank
     - c13_ff
     - 166.59
     -
     -
   * - ss_bcs_cold
     - lag_bank
     - c31_ff
     - 288.83
     -
     -
   * - ss_bcs_cold
     - lag_bank
     - step_error_pct
     - -7.98
     -
     -
   * - ss_bcs_cold
     - lag_bank
     - c13_error_pct
     - 0.20085
     -
     -
   * - ss_bcs_cold
     - mode_decoder
     - failures
     - 0
     -
     -
   * - ss_bcs_cold
     - mode_decoder
     - idle_max_na
     - 0.495
     -
     -
   * - ss_bcs_cold
     - trim_res
     - leak_max_pa
     - 0.21834
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r0_mohm
     - 5.6057
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r13_mohm
     - 7.0589
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r31_mohm
     - 9.0866
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r0_error_pct
     - -10.05
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r13_error_pct
     - -10.45
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r31_error_pct
     - -10.636
     -
     -
   * - ss_bcs_cold
     - trim_res
     - ratio0_error_pct
     - 0.65493
     -
     -
   * - ss_bcs_cold
     - trim_res
     - ratio13_error_pct
     - 0.20814
     -
     -
   * - ss_bcs_cold
     - trim_res
     - ron_max_kohm
     - 7.4822
     -
     -
   * - ss_bcs_cold
     - vcm_divider
     - idiv_ua
     - 0.60426
     -
     -
   * - ss_bcs_cold
     - vcm_divider
     - tap_error_pct
     - -4.2789e-05
     -
     -
   * - ss_bcs_cold
     - vcm_divider
     - ztap_mohm
     - 0.44682
     -
     -
   * - ss_bcs_cold
     - q
     - q
     - 0.99358
     - 0.9 to 1.1
     - met
   * - ss_bcs_cold
     - q
     - peak_gain
     - 0.98851
     -
     -
   * - ss_bcs_cold
     - q
     - f0
     - 1000.8
     -
     -
   * - ss_bcs_cold
     - q
     - code
     - 28
     -
     -
   * - ss_bcs_cold
     - stability
     - pm1
     - 75.842
     -
     -
   * - ss_bcs_cold
     - stability
     - pm2
     - 76.045
     -
     -
   * - ss_bcs_cold
     - stability
     - pm3
     - 58.942
     -
     -
   * - ss_bcs_cold
     - stability
     - pm4
     - 72.036
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_min_deg
     - 58.942
     - >= 55 deg
     - met
   * - ss_bcs_hot
     - amux2
     - ron_a_max_kohm
     - 16.503
     -
     -
   * - ss_bcs_hot
     - amux2
     - ron_b_max_kohm
     - 16.503
     -
     -
   * - ss_bcs_hot
     - amux2
     - ioff_max_pa
     - 11.192
     -
     -
   * - ss_bcs_hot
     - bias
     - load_error_max_pct
     - 0.092683
     -
     -
   * - ss_bcs_hot
     - bias
     - own_current_ua
     - 0.19984
     -
     -
   * - ss_bcs_hot
     - bias
     - vload_min_v
     - 0.29669
     -
     -
   * - ss_bcs_hot
     - bias
     - vload_max_v
     - 0.39712
     -
     -
   * - ss_bcs_hot
     - bias
     - vibias_v
     - 0.65362
     -
     -
   * - ss_bcs_hot
     - bias
     - error_max_pct
     - 0.10368
     -
     -
   * - ss_bcs_hot
     - lag_bank
     - c0_ff
     - 80.103
     -
     -
   * - ss_bcs_hot
     - lag_bank
     - c13_ff
     - 167.43
     -
     -
   * - ss_bcs_hot
     - lag_bank
     - c31_ff
     - 288.94
     -
     -
   * - ss_bcs_hot
     - lag_bank
     - step_error_pct
     - -8.963
     -
     -
   * - ss_bcs_hot
     - lag_bank
     - c13_error_pct
     - -0.15077
     -
     -
   * - ss_bcs_hot
     - mode_decoder
     - failures
     - 0
     -
     -
   * - ss_bcs_hot
     - mode_decoder
     - idle_max_na
     - 0.91153
     -
     -
   * - ss_bcs_hot
     - trim_res
     - leak_max_pa
     - 23.167
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r0_mohm
     - 5.6819
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r13_mohm
     - 7.1776
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r31_mohm
     - 9.253
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r0_error_pct
     - -8.827
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r13_error_pct
     - -8.9432
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r31_error_pct
     - -8.9988
     -
     -
   * - ss_bcs_hot
     - trim_res
     - ratio0_error_pct
     - 0.18873
     -
     -
   * - ss_bcs_hot
     - trim_res
     - ratio13_error_pct
     - 0.061108
     -
     -
   * - ss_bcs_hot
     - trim_res
     - ron_max_kohm
     - 2.0509
     -
     -
   * - ss_bcs_hot
     - vcm_divider
     - idiv_ua
     - 0.59334
     -
     -
   * - ss_bcs_hot
     - vcm_divider
     - tap_error_pct
     - -4.2791e-05
     -
     -
   * - ss_bcs_hot
     - vcm_divider
     - ztap_mohm
     - 0.45505
     -
     -
   * - ss_bcs_hot
     - q
     - q
     - 0.99825
     - 0.9 to 1.1
     - met
   * - ss_bcs_hot
     - q
     - peak_gain
     - 0.99329
     -
     -
   * - ss_bcs_hot
     - q
     - f0
     - 986.62
     -
     -
   * - ss_bcs_hot
     - q
     - code
     - 28
     -
     -
   * - ss_bcs_hot
     - stability
     - pm1
     - 76.381
     -
     -
   * - ss_bcs_hot
     - stability
     - pm2
     - 76.511
     -
     -
   * - ss_bcs_hot
     - stability
     - pm3
     - 56.426
     -
     -
   * - ss_bcs_hot
     - stability
     - pm4
     - 70.972
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_min_deg
     - 56.426
     - >= 55 deg
     - met
   * - ff_wcs_hot
     - amux2
     - ron_a_max_kohm
     - 1.7731
     -
     -
   * - ff_wcs_hot
     - amux2
     - ron_b_max_kohm
     - 1.7731
     -
     -
   * - ff_wcs_hot
     - amux2
     - ioff_max_pa
     - 19.961
     -
     -
   * - ff_wcs_hot
     - bias
     - load_error_max_pct
     - 0.27478
     -
     -
   * - ff_wcs_hot
     - bias
     - own_current_ua
     - 0.20029
     -
     -
   * - ff_wcs_hot
     - bias
     - vload_min_v
     - 0.19173
     -
     -
   * - ff_wcs_hot
     - bias
     - vload_max_v
     - 0.30559
     -
     -
   * - ff_wcs_hot
     - bias
     - vibias_v
     - 0.54956
     -
     -
   * - ff_wcs_hot
     - bias
     - error_max_pct
     - 0.30074
     -
     -
   * - ff_wcs_hot
     - lag_bank
     - c0_ff
     - 97.253
     -
     -
   * - ff_wcs_hot
     - lag_bank
     - c13_ff
     - 203.78
     -
     -
   * - ff_wcs_hot
     - lag_bank
     - c31_ff
     - 351.99
     -
     -
   * - ff_wcs_hot
     - lag_bank
     - step_error_pct
     - 11.047
     -
     -
   * - ff_wcs_hot
     - lag_bank
     - c13_error_pct
     - -0.14731
     -
     -
   * - ff_wcs_hot
     - mode_decoder
     - failures
     - 0
     -
     -
   * - ff_wcs_hot
     - mode_decoder
     - idle_max_na
     - 23.953
     -
     -
   * - ff_wcs_hot
     - trim_res
     - leak_max_pa
     - 38.056
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r0_mohm
     - 6.9331
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r13_mohm
     - 8.7649
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r31_mohm
     - 11.307
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r0_error_pct
     - 11.25
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r13_error_pct
     - 11.193
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r31_error_pct
     - 11.197
     -
     -
   * - ff_wcs_hot
     - trim_res
     - ratio0_error_pct
     - 0.047704
     -
     -
   * - ff_wcs_hot
     - trim_res
     - ratio13_error_pct
     - -0.0035127
     -
     -
   * - ff_wcs_hot
     - trim_res
     - ron_max_kohm
     - 0.25739
     -
     -
   * - ff_wcs_hot
     - vcm_divider
     - idiv_ua
     - 0.59337
     -
     -
   * - ff_wcs_hot
     - vcm_divider
     - tap_error_pct
     - -5.2296e-05
     -
     -
   * - ff_wcs_hot
     - vcm_divider
     - ztap_mohm
     - 0.55614
     -
     -
   * - ff_wcs_hot
     - q
     - q
     - 1.0214
     - 0.9 to 1.1
     - met
   * - ff_wcs_hot
     - q
     - peak_gain
     - 1.0245
     -
     -
   * - ff_wcs_hot
     - q
     - f0
     - 992.28
     -
     -
   * - ff_wcs_hot
     - q
     - code
     - 2
     -
     -
   * - ff_wcs_hot
     - stability
     - pm1
     - 79.23
     -
     -
   * - ff_wcs_hot
     - stability
     - pm2
     - 78.911
     -
     -
   * - ff_wcs_hot
     - stability
     - pm3
     - 69.941
     -
     -
   * - ff_wcs_hot
     - stability
     - pm4
     - 79.163
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_min_deg
     - 69.941
     - >= 55 deg
     - met
   * - ff_wcs_cold
     - amux2
     - ron_a_max_kohm
     - 2.164
     -
     -
   * - ff_wcs_cold
     - amux2
     - ron_b_max_kohm
     - 2.164
     -
     -
   * - ff_wcs_cold
     - amux2
     - ioff_max_pa
     - 2.1405
     -
     -
   * - ff_wcs_cold
     - bias
     - load_error_max_pct
     - 0.44251
     -
     -
   * - ff_wcs_cold
     - bias
     - own_current_ua
     - 0.20075
     -
     -
   * - ff_wcs_cold
     - bias
     - vload_min_v
     - 0.24841
     -
     -
   * - ff_wcs_cold
     - bias
     - vload_max_v
     - 0.33331
     -
     -
   * - ff_wcs_cold
     - bias
     - vibias_v
     - 0.5089
     -
     -
   * - ff_wcs_cold
     - bias
     - error_max_pct
     - 0.4667
     -
     -
   * - ff_wcs_cold
     - lag_bank
     - c0_ff
     - 94.746
     -
     -
   * - ff_wcs_cold
     - lag_bank
     - c13_ff
     - 202.89
     -
     -
   * - ff_wcs_cold
     - lag_bank
     - c31_ff
     - 351.86
     -
     -
   * - ff_wcs_cold
     - lag_bank
     - step_error_pct
     - 12.081
     -
     -
   * - ff_wcs_cold
     - lag_bank
     - c13_error_pct
     - 0.1581
     -
     -
   * - ff_wcs_cold
     - mode_decoder
     - failures
     - 0
     -
     -
   * - ff_wcs_cold
     - mode_decoder
     - idle_max_na
     - 1.1673
     -
     -
   * - ff_wcs_cold
     - trim_res
     - leak_max_pa
     - 3.2073
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r0_mohm
     - 6.808
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r13_mohm
     - 8.6082
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r31_mohm
     - 11.105
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r0_error_pct
     - 9.2421
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r13_error_pct
     - 9.2052
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r31_error_pct
     - 9.2102
     -
     -
   * - ff_wcs_cold
     - trim_res
     - ratio0_error_pct
     - 0.029184
     -
     -
   * - ff_wcs_cold
     - trim_res
     - ratio13_error_pct
     - -0.0046304
     -
     -
   * - ff_wcs_cold
     - trim_res
     - ron_max_kohm
     - 0.30597
     -
     -
   * - ff_wcs_cold
     - vcm_divider
     - idiv_ua
     - 0.6043
     -
     -
   * - ff_wcs_cold
     - vcm_divider
     - tap_error_pct
     - -5.2295e-05
     -
     -
   * - ff_wcs_cold
     - vcm_divider
     - ztap_mohm
     - 0.54609
     -
     -
   * - ff_wcs_cold
     - q
     - q
     - 1.0149
     - 0.9 to 1.1
     - met
   * - ff_wcs_cold
     - q
     - peak_gain
     - 1.0122
     -
     -
   * - ff_wcs_cold
     - q
     - f0
     - 1011.8
     -
     -
   * - ff_wcs_cold
     - q
     - code
     - 2
     -
     -
   * - ff_wcs_cold
     - stability
     - pm1
     - 78.794
     -
     -
   * - ff_wcs_cold
     - stability
     - pm2
     - 78.568
     -
     -
   * - ff_wcs_cold
     - stability
     - pm3
     - 72.818
     -
     -
   * - ff_wcs_cold
     - stability
     - pm4
     - 80.429
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_min_deg
     - 72.818
     - >= 55 deg
     - met

Failed runs
-----------

Every run finished and printed its figures.
