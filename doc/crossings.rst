Corner crossings
================

The sign-off corners tie slow transistors to low supply, cold and worst-case passives, and fast transistors
to high supply, heat and best-case passives. The ranges of the specification also allow the crossings below,
which are run once outside CI by ``make crossings``. At each crossing every block bench of ``benches/cells``
runs once through the cell-bench rules of ``mk/xschem.mk``, and the ``q``, ``stability``, ``response`` and
``trim`` benches of the whole filter run through ``signoff sim runs/crossings.toml`` without mismatch. Each of
them trims the filter first, from its BP phase at 27 C and 1.2 V as on the tester. The q, stability and response
benches then measure at the trimmed code and the crossing's own supply and temperature, and the trim bench at
-20, 27 and 85 C with 1.08, 1.2 and 1.32 V, with the crossing's transistors and passives.
The filter benches simulate the DDCC as extracted from its layout (capacitance only) and the other blocks
as schematics, as in ``signoff/biquad.toml``. The block benches simulate the schematics. Where a crossing leaves the passives open they are typical, because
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

Run of ``make crossings`` on 2026-12-25, on commit 6b1e57d. It took 11.9 minutes.

Figures with a row in the specification are judged against it (response, f0_trimmed, q, phase_margin). The q row asks for every mismatch sample, and the crossings run the nominal circuit only. Block figures have no row and are given as they are.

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
     - 0.099215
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
     - 0.10561
     -
     -
   * - ss_cold
     - ddcc
     - offset_mv
     - 0.51424
     -
     -
   * - ss_cold
     - ddcc
     - copy_error_na
     - -0.0022012
     -
     -
   * - ss_cold
     - ddcc
     - copy_vsd_ut
     - 10.059
     -
     -
   * - ss_cold
     - ddcc
     - y_leak_pa
     - 0.089706
     -
     -
   * - ss_cold
     - ddcc
     - offset3_mv
     - 0.51532
     -
     -
   * - ss_cold
     - ddcc
     - gm_flatness
     - 0.97517
     -
     -
   * - ss_cold
     - ddcc
     - z_phase_deg
     - -0.14974
     -
     -
   * - ss_cold
     - ddcc
     - integrator_phase_deg
     - -0.1053
     -
     -
   * - ss_cold
     - ddcc
     - gm_pair1_us
     - 0.3798
     -
     -
   * - ss_cold
     - ddcc
     - gm_pair2_us
     - 0.3798
     -
     -
   * - ss_cold
     - ddcc
     - gm_ratio
     - 1
     -
     -
   * - ss_cold
     - ddcc
     - pm_role1_deg
     - 67.55
     -
     -
   * - ss_cold
     - ddcc
     - pm_role3_deg
     - 71.726
     -
     -
   * - ss_cold
     - ddcc
     - loop_gain1_db
     - 60.017
     -
     -
   * - ss_cold
     - ddcc
     - bandwidth1_khz
     - 49.939
     -
     -
   * - ss_cold
     - ddcc
     - bandwidth3_khz
     - 110.07
     -
     -
   * - ss_cold
     - ddcc
     - z_rout_min_gohm
     - 1.6932
     -
     -
   * - ss_cold
     - ddcc
     - z_noise_fa
     - 216.13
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
     - 6.161
     -
     -
   * - ss_cold
     - trim_res
     - r13_mohm
     - 7.7612
     -
     -
   * - ss_cold
     - trim_res
     - r31_mohm
     - 9.9925
     -
     -
   * - ss_cold
     - trim_res
     - r0_error_pct
     - -0.11651
     -
     -
   * - ss_cold
     - trim_res
     - r13_error_pct
     - -0.52116
     -
     -
   * - ss_cold
     - trim_res
     - r31_error_pct
     - -0.70941
     -
     -
   * - ss_cold
     - trim_res
     - ratio0_error_pct
     - 0.59714
     -
     -
   * - ss_cold
     - trim_res
     - ratio13_error_pct
     - 0.1896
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
     - z_lowpass
     - rg_code0_mohm
     - 1.576
     -
     -
   * - ss_cold
     - z_lowpass
     - rg_code13_mohm
     - 1.9551
     -
     -
   * - ss_cold
     - z_lowpass
     - rg_code31_mohm
     - 2.4982
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_code0_us
     - 3.0182
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_code13_us
     - 5.2656
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_code31_us
     - 9.5263
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_ratio_31_0
     - 3.1563
     -
     -
   * - ss_cold
     - q
     - q
     - 0.99101
     - 0.9 to 1.1
     - met
   * - ss_cold
     - q
     - peak_gain
     - 0.98655
     -
     -
   * - ss_cold
     - q
     - f0
     - 1011.1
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
     - 62.82
     -
     -
   * - ss_cold
     - stability
     - pm2
     - 61.736
     -
     -
   * - ss_cold
     - stability
     - pm3
     - 74.672
     -
     -
   * - ss_cold
     - stability
     - pm4
     - 78.966
     -
     -
   * - ss_cold
     - stability
     - pm_trimmed
     - 66.235
     -
     -
   * - ss_cold
     - stability
     - pm_code0
     - 61.736
     -
     -
   * - ss_cold
     - stability
     - pm_code31
     - 70.641
     -
     -
   * - ss_cold
     - stability
     - code
     - 13
     -
     -
   * - ss_cold
     - stability
     - pm_min_deg
     - 61.736
     - >= 55 deg
     - met
   * - ss_cold
     - response
     - error_lp
     - 0.0062744
     -
     -
   * - ss_cold
     - response
     - error_bp
     - 0.018298
     -
     -
   * - ss_cold
     - response
     - error_hp
     - 0.036159
     -
     -
   * - ss_cold
     - response
     - error_bs
     - 0.033424
     -
     -
   * - ss_cold
     - response
     - error_ap
     - 0.041466
     -
     -
   * - ss_cold
     - response
     - max_error
     - 0.041466
     - <= 0.05
     - met
   * - ss_cold
     - response
     - f0
     - 1011.1
     -
     -
   * - ss_cold
     - response
     - q
     - 0.99101
     -
     -
   * - ss_cold
     - response
     - code
     - 13
     -
     -
   * - ss_cold
     - response
     - phase_deg
     - -0.11456
     -
     -
   * - ss_cold
     - response
     - clipped
     - 0
     -
     -
   * - ss_cold
     - response
     - phase_f0_deg
     - -0.69699
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.1072
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=-20 vdd=1.08)
     - 13
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=-20 vdd=1.08)
     - -0.11456
     -
     -
   * - ss_cold
     - trim
     - clipped (temp=-20 vdd=1.08)
     - 0
     -
     -
   * - ss_cold
     - trim
     - f0 (temp=-20 vdd=1.08)
     - 1011.1
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99101
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.1531
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=-20 vdd=1.2)
     - 13
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=-20 vdd=1.2)
     - -0.11456
     -
     -
   * - ss_cold
     - trim
     - clipped (temp=-20 vdd=1.2)
     - 0
     -
     -
   * - ss_cold
     - trim
     - f0 (temp=-20 vdd=1.2)
     - 1011.5
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.9893
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.1443
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=-20 vdd=1.32)
     - 13
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=-20 vdd=1.32)
     - -0.11456
     -
     -
   * - ss_cold
     - trim
     - clipped (temp=-20 vdd=1.32)
     - 0
     -
     -
   * - ss_cold
     - trim
     - f0 (temp=-20 vdd=1.32)
     - 1011.4
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.98934
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.46854
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=27 vdd=1.08)
     - 13
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=27 vdd=1.08)
     - -0.11456
     -
     -
   * - ss_cold
     - trim
     - clipped (temp=27 vdd=1.08)
     - 0
     -
     -
   * - ss_cold
     - trim
     - f0 (temp=27 vdd=1.08)
     - 1004.7
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 0.9913
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.47812
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=27 vdd=1.2)
     - 13
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=27 vdd=1.2)
     - -0.11456
     -
     -
   * - ss_cold
     - trim
     - clipped (temp=27 vdd=1.2)
     - 0
     -
     -
   * - ss_cold
     - trim
     - f0 (temp=27 vdd=1.2)
     - 1004.8
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99085
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.465
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=27 vdd=1.32)
     - 13
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=27 vdd=1.32)
     - -0.11456
     -
     -
   * - ss_cold
     - trim
     - clipped (temp=27 vdd=1.32)
     - 0
     -
     -
   * - ss_cold
     - trim
     - f0 (temp=27 vdd=1.32)
     - 1004.6
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 0.991
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.56915
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=85 vdd=1.08)
     - 13
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=85 vdd=1.08)
     - -0.11456
     -
     -
   * - ss_cold
     - trim
     - clipped (temp=85 vdd=1.08)
     - 0
     -
     -
   * - ss_cold
     - trim
     - f0 (temp=85 vdd=1.08)
     - 994.31
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 0.99257
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.57672
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=85 vdd=1.2)
     - 13
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=85 vdd=1.2)
     - -0.11456
     -
     -
   * - ss_cold
     - trim
     - clipped (temp=85 vdd=1.2)
     - 0
     -
     -
   * - ss_cold
     - trim
     - f0 (temp=85 vdd=1.2)
     - 994.23
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 0.99259
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.59349
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=85 vdd=1.32)
     - 13
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=85 vdd=1.32)
     - -0.11456
     -
     -
   * - ss_cold
     - trim
     - clipped (temp=85 vdd=1.32)
     - 0
     -
     -
   * - ss_cold
     - trim
     - f0 (temp=85 vdd=1.32)
     - 994.07
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 0.99277
     -
     -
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
     - 0.019384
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
     - 0.30531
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
     - 0.069347
     -
     -
   * - ff_hot_low
     - ddcc
     - offset_mv
     - 1.1971
     -
     -
   * - ff_hot_low
     - ddcc
     - copy_error_na
     - -0.0060131
     -
     -
   * - ff_hot_low
     - ddcc
     - copy_vsd_ut
     - 7.6374
     -
     -
   * - ff_hot_low
     - ddcc
     - y_leak_pa
     - 0.14388
     -
     -
   * - ff_hot_low
     - ddcc
     - offset3_mv
     - 0.9818
     -
     -
   * - ff_hot_low
     - ddcc
     - gm_flatness
     - 0.96806
     -
     -
   * - ff_hot_low
     - ddcc
     - z_phase_deg
     - -0.055028
     -
     -
   * - ff_hot_low
     - ddcc
     - integrator_phase_deg
     - -0.22262
     -
     -
   * - ff_hot_low
     - ddcc
     - gm_pair1_us
     - 0.35089
     -
     -
   * - ff_hot_low
     - ddcc
     - gm_pair2_us
     - 0.35089
     -
     -
   * - ff_hot_low
     - ddcc
     - gm_ratio
     - 1
     -
     -
   * - ff_hot_low
     - ddcc
     - pm_role1_deg
     - 66.253
     -
     -
   * - ff_hot_low
     - ddcc
     - pm_role3_deg
     - 67.142
     -
     -
   * - ff_hot_low
     - ddcc
     - loop_gain1_db
     - 54.969
     -
     -
   * - ff_hot_low
     - ddcc
     - bandwidth1_khz
     - 43.671
     -
     -
   * - ff_hot_low
     - ddcc
     - bandwidth3_khz
     - 112.61
     -
     -
   * - ff_hot_low
     - ddcc
     - z_rout_min_gohm
     - 1.3373
     -
     -
   * - ff_hot_low
     - ddcc
     - z_noise_fa
     - 244.79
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
     - 6.2398
     -
     -
   * - ff_hot_low
     - trim_res
     - r13_mohm
     - 7.8885
     -
     -
   * - ff_hot_low
     - trim_res
     - r31_mohm
     - 10.174
     -
     -
   * - ff_hot_low
     - trim_res
     - r0_error_pct
     - 1.1609
     -
     -
   * - ff_hot_low
     - trim_res
     - r13_error_pct
     - 1.1112
     -
     -
   * - ff_hot_low
     - trim_res
     - r31_error_pct
     - 1.0972
     -
     -
   * - ff_hot_low
     - trim_res
     - ratio0_error_pct
     - 0.06298
     -
     -
   * - ff_hot_low
     - trim_res
     - ratio13_error_pct
     - 0.013829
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
     - z_lowpass
     - rg_code0_mohm
     - 1.5789
     -
     -
   * - ff_hot_low
     - z_lowpass
     - rg_code13_mohm
     - 1.9802
     -
     -
   * - ff_hot_low
     - z_lowpass
     - rg_code31_mohm
     - 2.5441
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_code0_us
     - 3.2986
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_code13_us
     - 5.4552
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_code31_us
     - 9.7009
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_ratio_31_0
     - 2.9409
     -
     -
   * - ff_hot_low
     - q
     - q
     - 0.99693
     - 0.9 to 1.1
     - met
   * - ff_hot_low
     - q
     - peak_gain
     - 0.99286
     -
     -
   * - ff_hot_low
     - q
     - f0
     - 988.77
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
     - 60.626
     -
     -
   * - ff_hot_low
     - stability
     - pm2
     - 59.324
     -
     -
   * - ff_hot_low
     - stability
     - pm3
     - 68.599
     -
     -
   * - ff_hot_low
     - stability
     - pm4
     - 74.563
     -
     -
   * - ff_hot_low
     - stability
     - pm_trimmed
     - 63.968
     -
     -
   * - ff_hot_low
     - stability
     - pm_code0
     - 59.324
     -
     -
   * - ff_hot_low
     - stability
     - pm_code31
     - 68.599
     -
     -
   * - ff_hot_low
     - stability
     - code
     - 13
     -
     -
   * - ff_hot_low
     - stability
     - pm_min_deg
     - 59.324
     - >= 55 deg
     - met
   * - ff_hot_low
     - response
     - error_lp
     - 0.010025
     -
     -
   * - ff_hot_low
     - response
     - error_bp
     - 0.014926
     -
     -
   * - ff_hot_low
     - response
     - error_hp
     - 0.037549
     -
     -
   * - ff_hot_low
     - response
     - error_bs
     - 0.03352
     -
     -
   * - ff_hot_low
     - response
     - error_ap
     - 0.035569
     -
     -
   * - ff_hot_low
     - response
     - max_error
     - 0.037549
     - <= 0.05
     - met
   * - ff_hot_low
     - response
     - f0
     - 988.77
     -
     -
   * - ff_hot_low
     - response
     - q
     - 0.99696
     -
     -
   * - ff_hot_low
     - response
     - code
     - 13
     -
     -
   * - ff_hot_low
     - response
     - phase_deg
     - -0.2571
     -
     -
   * - ff_hot_low
     - response
     - clipped
     - 0
     -
     -
   * - ff_hot_low
     - response
     - phase_f0_deg
     - -0.71703
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 0.94366
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=-20 vdd=1.08)
     - 13
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=-20 vdd=1.08)
     - -0.2571
     -
     -
   * - ff_hot_low
     - trim
     - clipped (temp=-20 vdd=1.08)
     - 0
     -
     -
   * - ff_hot_low
     - trim
     - f0 (temp=-20 vdd=1.08)
     - 1009.4
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99074
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 0.95367
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=-20 vdd=1.2)
     - 13
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=-20 vdd=1.2)
     - -0.2571
     -
     -
   * - ff_hot_low
     - trim
     - clipped (temp=-20 vdd=1.2)
     - 0
     -
     -
   * - ff_hot_low
     - trim
     - f0 (temp=-20 vdd=1.2)
     - 1009.5
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99069
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 0.95967
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=-20 vdd=1.32)
     - 13
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=-20 vdd=1.32)
     - -0.2571
     -
     -
   * - ff_hot_low
     - trim
     - clipped (temp=-20 vdd=1.32)
     - 0
     -
     -
   * - ff_hot_low
     - trim
     - f0 (temp=-20 vdd=1.32)
     - 1009.6
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99069
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.27227
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=27 vdd=1.08)
     - 13
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=27 vdd=1.08)
     - -0.2571
     -
     -
   * - ff_hot_low
     - trim
     - clipped (temp=27 vdd=1.08)
     - 0
     -
     -
   * - ff_hot_low
     - trim
     - f0 (temp=27 vdd=1.08)
     - 1002.7
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.08)
     - 0.99197
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.27789
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=27 vdd=1.2)
     - 13
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=27 vdd=1.2)
     - -0.2571
     -
     -
   * - ff_hot_low
     - trim
     - clipped (temp=27 vdd=1.2)
     - 0
     -
     -
   * - ff_hot_low
     - trim
     - f0 (temp=27 vdd=1.2)
     - 1002.8
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99191
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.28019
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=27 vdd=1.32)
     - 13
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=27 vdd=1.32)
     - -0.2571
     -
     -
   * - ff_hot_low
     - trim
     - clipped (temp=27 vdd=1.32)
     - 0
     -
     -
   * - ff_hot_low
     - trim
     - f0 (temp=27 vdd=1.32)
     - 1002.8
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99189
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -1.1229
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=85 vdd=1.08)
     - 13
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=85 vdd=1.08)
     - -0.2571
     -
     -
   * - ff_hot_low
     - trim
     - clipped (temp=85 vdd=1.08)
     - 0
     -
     -
   * - ff_hot_low
     - trim
     - f0 (temp=85 vdd=1.08)
     - 988.77
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.08)
     - 0.99693
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -1.1241
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=85 vdd=1.2)
     - 13
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=85 vdd=1.2)
     - -0.2571
     -
     -
   * - ff_hot_low
     - trim
     - clipped (temp=85 vdd=1.2)
     - 0
     -
     -
   * - ff_hot_low
     - trim
     - f0 (temp=85 vdd=1.2)
     - 988.76
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.2)
     - 0.99683
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -1.1268
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=85 vdd=1.32)
     - 13
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=85 vdd=1.32)
     - -0.2571
     -
     -
   * - ff_hot_low
     - trim
     - clipped (temp=85 vdd=1.32)
     - 0
     -
     -
   * - ff_hot_low
     - trim
     - f0 (temp=85 vdd=1.32)
     - 988.73
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.32)
     - 0.99673
     -
     -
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
     - 0.099215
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
     - 0.10561
     -
     -
   * - ss_bcs_cold
     - ddcc
     - offset_mv
     - 0.57894
     -
     -
   * - ss_bcs_cold
     - ddcc
     - copy_error_na
     - -0.0020513
     -
     -
   * - ss_bcs_cold
     - ddcc
     - copy_vsd_ut
     - 9.1275
     -
     -
   * - ss_bcs_cold
     - ddcc
     - y_leak_pa
     - 0.083933
     -
     -
   * - ss_bcs_cold
     - ddcc
     - offset3_mv
     - 0.54887
     -
     -
   * - ss_bcs_cold
     - ddcc
     - gm_flatness
     - 0.96733
     -
     -
   * - ss_bcs_cold
     - ddcc
     - z_phase_deg
     - -0.11374
     -
     -
   * - ss_bcs_cold
     - ddcc
     - integrator_phase_deg
     - -0.014097
     -
     -
   * - ss_bcs_cold
     - ddcc
     - gm_pair1_us
     - 0.41539
     -
     -
   * - ss_bcs_cold
     - ddcc
     - gm_pair2_us
     - 0.41539
     -
     -
   * - ss_bcs_cold
     - ddcc
     - gm_ratio
     - 1
     -
     -
   * - ss_bcs_cold
     - ddcc
     - pm_role1_deg
     - 66.799
     -
     -
   * - ss_bcs_cold
     - ddcc
     - pm_role3_deg
     - 66.908
     -
     -
   * - ss_bcs_cold
     - ddcc
     - loop_gain1_db
     - 60.352
     -
     -
   * - ss_bcs_cold
     - ddcc
     - bandwidth1_khz
     - 56.632
     -
     -
   * - ss_bcs_cold
     - ddcc
     - bandwidth3_khz
     - 148.37
     -
     -
   * - ss_bcs_cold
     - ddcc
     - z_rout_min_gohm
     - 1.5927
     -
     -
   * - ss_bcs_cold
     - ddcc
     - z_noise_fa
     - 226.48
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
     - 5.5486
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r13_mohm
     - 6.9867
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r31_mohm
     - 8.9935
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r0_error_pct
     - -10.045
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r13_error_pct
     - -10.448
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
     - 0.6614
     -
     -
   * - ss_bcs_cold
     - trim_res
     - ratio13_error_pct
     - 0.2102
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
     - z_lowpass
     - rg_code0_mohm
     - 1.4225
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - rg_code13_mohm
     - 1.7614
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - rg_code31_mohm
     - 2.2485
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_code0_us
     - 2.5439
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_code13_us
     - 4.3756
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_code31_us
     - 7.8462
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_ratio_31_0
     - 3.0843
     -
     -
   * - ss_bcs_cold
     - q
     - q
     - 0.98933
     - 0.9 to 1.1
     - met
   * - ss_bcs_cold
     - q
     - peak_gain
     - 0.98431
     -
     -
   * - ss_bcs_cold
     - q
     - f0
     - 1018.2
     -
     -
   * - ss_bcs_cold
     - q
     - code
     - 27
     -
     -
   * - ss_bcs_cold
     - stability
     - pm1
     - 61.851
     -
     -
   * - ss_bcs_cold
     - stability
     - pm2
     - 60.665
     -
     -
   * - ss_bcs_cold
     - stability
     - pm3
     - 69.061
     -
     -
   * - ss_bcs_cold
     - stability
     - pm4
     - 76.017
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_trimmed
     - 68.968
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_code0
     - 60.665
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_code31
     - 69.062
     -
     -
   * - ss_bcs_cold
     - stability
     - code
     - 27
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_min_deg
     - 60.665
     - >= 55 deg
     - met
   * - ss_bcs_cold
     - response
     - error_lp
     - 0.0036503
     -
     -
   * - ss_bcs_cold
     - response
     - error_bp
     - 0.018876
     -
     -
   * - ss_bcs_cold
     - response
     - error_hp
     - 0.029775
     -
     -
   * - ss_bcs_cold
     - response
     - error_bs
     - 0.028441
     -
     -
   * - ss_bcs_cold
     - response
     - error_ap
     - 0.043989
     -
     -
   * - ss_bcs_cold
     - response
     - max_error
     - 0.043989
     - <= 0.05
     - met
   * - ss_bcs_cold
     - response
     - f0
     - 1018.2
     -
     -
   * - ss_bcs_cold
     - response
     - q
     - 0.98936
     -
     -
   * - ss_bcs_cold
     - response
     - code
     - 27
     -
     -
   * - ss_bcs_cold
     - response
     - phase_deg
     - 22.444
     -
     -
   * - ss_bcs_cold
     - response
     - clipped
     - 0
     -
     -
   * - ss_bcs_cold
     - response
     - phase_f0_deg
     - -0.59878
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.8195
     - -3 to 3 %
     - met
   * - ss_bcs_cold
     - trim
     - code (temp=-20 vdd=1.08)
     - 27
     -
     -
   * - ss_bcs_cold
     - trim
     - phase_deg (temp=-20 vdd=1.08)
     - 22.444
     -
     -
   * - ss_bcs_cold
     - trim
     - clipped (temp=-20 vdd=1.08)
     - 0
     -
     -
   * - ss_bcs_cold
     - trim
     - f0 (temp=-20 vdd=1.08)
     - 1018.2
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.98933
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.8104
     - -3 to 3 %
     - met
   * - ss_bcs_cold
     - trim
     - code (temp=-20 vdd=1.2)
     - 27
     -
     -
   * - ss_bcs_cold
     - trim
     - phase_deg (temp=-20 vdd=1.2)
     - 22.444
     -
     -
   * - ss_bcs_cold
     - trim
     - clipped (temp=-20 vdd=1.2)
     - 0
     -
     -
   * - ss_bcs_cold
     - trim
     - f0 (temp=-20 vdd=1.2)
     - 1018.1
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.98892
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.7806
     - -3 to 3 %
     - met
   * - ss_bcs_cold
     - trim
     - code (temp=-20 vdd=1.32)
     - 27
     -
     -
   * - ss_bcs_cold
     - trim
     - phase_deg (temp=-20 vdd=1.32)
     - 22.444
     -
     -
   * - ss_bcs_cold
     - trim
     - clipped (temp=-20 vdd=1.32)
     - 0
     -
     -
   * - ss_bcs_cold
     - trim
     - f0 (temp=-20 vdd=1.32)
     - 1017.8
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.98925
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 1.1353
     - -3 to 3 %
     - met
   * - ss_bcs_cold
     - trim
     - code (temp=27 vdd=1.08)
     - 27
     -
     -
   * - ss_bcs_cold
     - trim
     - phase_deg (temp=27 vdd=1.08)
     - 22.444
     -
     -
   * - ss_bcs_cold
     - trim
     - clipped (temp=27 vdd=1.08)
     - 0
     -
     -
   * - ss_bcs_cold
     - trim
     - f0 (temp=27 vdd=1.08)
     - 1011.4
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 0.99068
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 1.1125
     - -3 to 3 %
     - met
   * - ss_bcs_cold
     - trim
     - code (temp=27 vdd=1.2)
     - 27
     -
     -
   * - ss_bcs_cold
     - trim
     - phase_deg (temp=27 vdd=1.2)
     - 22.444
     -
     -
   * - ss_bcs_cold
     - trim
     - clipped (temp=27 vdd=1.2)
     - 0
     -
     -
   * - ss_bcs_cold
     - trim
     - f0 (temp=27 vdd=1.2)
     - 1011.1
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99075
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 1.0846
     - -3 to 3 %
     - met
   * - ss_bcs_cold
     - trim
     - code (temp=27 vdd=1.32)
     - 27
     -
     -
   * - ss_bcs_cold
     - trim
     - phase_deg (temp=27 vdd=1.32)
     - 22.444
     -
     -
   * - ss_bcs_cold
     - trim
     - clipped (temp=27 vdd=1.32)
     - 0
     -
     -
   * - ss_bcs_cold
     - trim
     - f0 (temp=27 vdd=1.32)
     - 1010.8
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99107
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - 0.077903
     - -3 to 3 %
     - met
   * - ss_bcs_cold
     - trim
     - code (temp=85 vdd=1.08)
     - 27
     -
     -
   * - ss_bcs_cold
     - trim
     - phase_deg (temp=85 vdd=1.08)
     - 22.444
     -
     -
   * - ss_bcs_cold
     - trim
     - clipped (temp=85 vdd=1.08)
     - 0
     -
     -
   * - ss_bcs_cold
     - trim
     - f0 (temp=85 vdd=1.08)
     - 1000.8
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 0.99227
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - 0.050547
     - -3 to 3 %
     - met
   * - ss_bcs_cold
     - trim
     - code (temp=85 vdd=1.2)
     - 27
     -
     -
   * - ss_bcs_cold
     - trim
     - phase_deg (temp=85 vdd=1.2)
     - 22.444
     -
     -
   * - ss_bcs_cold
     - trim
     - clipped (temp=85 vdd=1.2)
     - 0
     -
     -
   * - ss_bcs_cold
     - trim
     - f0 (temp=85 vdd=1.2)
     - 1000.5
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 0.99252
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - 0.023113
     - -3 to 3 %
     - met
   * - ss_bcs_cold
     - trim
     - code (temp=85 vdd=1.32)
     - 27
     -
     -
   * - ss_bcs_cold
     - trim
     - phase_deg (temp=85 vdd=1.32)
     - 22.444
     -
     -
   * - ss_bcs_cold
     - trim
     - clipped (temp=85 vdd=1.32)
     - 0
     -
     -
   * - ss_bcs_cold
     - trim
     - f0 (temp=85 vdd=1.32)
     - 1000.2
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 0.99282
     -
     -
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
     - 0.089255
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
     - 0.10025
     -
     -
   * - ss_bcs_hot
     - ddcc
     - offset_mv
     - 0.82161
     -
     -
   * - ss_bcs_hot
     - ddcc
     - copy_error_na
     - -0.014933
     -
     -
   * - ss_bcs_hot
     - ddcc
     - copy_vsd_ut
     - 6.7518
     -
     -
   * - ss_bcs_hot
     - ddcc
     - y_leak_pa
     - 0.077272
     -
     -
   * - ss_bcs_hot
     - ddcc
     - offset3_mv
     - 0.78783
     -
     -
   * - ss_bcs_hot
     - ddcc
     - gm_flatness
     - 0.96623
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_phase_deg
     - -0.013295
     -
     -
   * - ss_bcs_hot
     - ddcc
     - integrator_phase_deg
     - -0.095982
     -
     -
   * - ss_bcs_hot
     - ddcc
     - gm_pair1_us
     - 0.38046
     -
     -
   * - ss_bcs_hot
     - ddcc
     - gm_pair2_us
     - 0.38046
     -
     -
   * - ss_bcs_hot
     - ddcc
     - gm_ratio
     - 1
     -
     -
   * - ss_bcs_hot
     - ddcc
     - pm_role1_deg
     - 65.513
     -
     -
   * - ss_bcs_hot
     - ddcc
     - pm_role3_deg
     - 61.717
     -
     -
   * - ss_bcs_hot
     - ddcc
     - loop_gain1_db
     - 61.54
     -
     -
   * - ss_bcs_hot
     - ddcc
     - bandwidth1_khz
     - 49.267
     -
     -
   * - ss_bcs_hot
     - ddcc
     - bandwidth3_khz
     - 150.94
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_rout_min_gohm
     - 1.3064
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_noise_fa
     - 258.16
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
     - 23.168
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r0_mohm
     - 5.6238
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r13_mohm
     - 7.1041
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r31_mohm
     - 9.1582
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r0_error_pct
     - -8.8256
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r13_error_pct
     - -8.9428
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
     - 0.19034
     -
     -
   * - ss_bcs_hot
     - trim_res
     - ratio13_error_pct
     - 0.061586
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
     - z_lowpass
     - rg_code0_mohm
     - 1.4408
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - rg_code13_mohm
     - 1.7904
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - rg_code31_mohm
     - 2.2898
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_code0_us
     - 2.58
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_code13_us
     - 4.4496
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_code31_us
     - 7.9926
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_ratio_31_0
     - 3.0979
     -
     -
   * - ss_bcs_hot
     - q
     - q
     - 0.99227
     - 0.9 to 1.1
     - met
   * - ss_bcs_hot
     - q
     - peak_gain
     - 0.98847
     -
     -
   * - ss_bcs_hot
     - q
     - f0
     - 1000.8
     -
     -
   * - ss_bcs_hot
     - q
     - code
     - 27
     -
     -
   * - ss_bcs_hot
     - stability
     - pm1
     - 59.58
     -
     -
   * - ss_bcs_hot
     - stability
     - pm2
     - 58.129
     -
     -
   * - ss_bcs_hot
     - stability
     - pm3
     - 62.143
     -
     -
   * - ss_bcs_hot
     - stability
     - pm4
     - 70.939
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_trimmed
     - 62.144
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_code0
     - 58.129
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_code31
     - 62.143
     -
     -
   * - ss_bcs_hot
     - stability
     - code
     - 27
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_min_deg
     - 58.129
     - >= 55 deg
     - met
   * - ss_bcs_hot
     - response
     - error_lp
     - 0.0083232
     -
     -
   * - ss_bcs_hot
     - response
     - error_bp
     - 0.017737
     -
     -
   * - ss_bcs_hot
     - response
     - error_hp
     - 0.032686
     -
     -
   * - ss_bcs_hot
     - response
     - error_bs
     - 0.029095
     -
     -
   * - ss_bcs_hot
     - response
     - error_ap
     - 0.041568
     -
     -
   * - ss_bcs_hot
     - response
     - max_error
     - 0.041568
     - <= 0.05
     - met
   * - ss_bcs_hot
     - response
     - f0
     - 1000.8
     -
     -
   * - ss_bcs_hot
     - response
     - q
     - 0.99183
     -
     -
   * - ss_bcs_hot
     - response
     - code
     - 27
     -
     -
   * - ss_bcs_hot
     - response
     - phase_deg
     - 22.444
     -
     -
   * - ss_bcs_hot
     - response
     - clipped
     - 0
     -
     -
   * - ss_bcs_hot
     - response
     - phase_f0_deg
     - -0.75058
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.8195
     - -3 to 3 %
     - met
   * - ss_bcs_hot
     - trim
     - code (temp=-20 vdd=1.08)
     - 27
     -
     -
   * - ss_bcs_hot
     - trim
     - phase_deg (temp=-20 vdd=1.08)
     - 22.444
     -
     -
   * - ss_bcs_hot
     - trim
     - clipped (temp=-20 vdd=1.08)
     - 0
     -
     -
   * - ss_bcs_hot
     - trim
     - f0 (temp=-20 vdd=1.08)
     - 1018.2
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.98933
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.8104
     - -3 to 3 %
     - met
   * - ss_bcs_hot
     - trim
     - code (temp=-20 vdd=1.2)
     - 27
     -
     -
   * - ss_bcs_hot
     - trim
     - phase_deg (temp=-20 vdd=1.2)
     - 22.444
     -
     -
   * - ss_bcs_hot
     - trim
     - clipped (temp=-20 vdd=1.2)
     - 0
     -
     -
   * - ss_bcs_hot
     - trim
     - f0 (temp=-20 vdd=1.2)
     - 1018.1
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.98892
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.7806
     - -3 to 3 %
     - met
   * - ss_bcs_hot
     - trim
     - code (temp=-20 vdd=1.32)
     - 27
     -
     -
   * - ss_bcs_hot
     - trim
     - phase_deg (temp=-20 vdd=1.32)
     - 22.444
     -
     -
   * - ss_bcs_hot
     - trim
     - clipped (temp=-20 vdd=1.32)
     - 0
     -
     -
   * - ss_bcs_hot
     - trim
     - f0 (temp=-20 vdd=1.32)
     - 1017.8
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.98925
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 1.1353
     - -3 to 3 %
     - met
   * - ss_bcs_hot
     - trim
     - code (temp=27 vdd=1.08)
     - 27
     -
     -
   * - ss_bcs_hot
     - trim
     - phase_deg (temp=27 vdd=1.08)
     - 22.444
     -
     -
   * - ss_bcs_hot
     - trim
     - clipped (temp=27 vdd=1.08)
     - 0
     -
     -
   * - ss_bcs_hot
     - trim
     - f0 (temp=27 vdd=1.08)
     - 1011.4
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.08)
     - 0.99068
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 1.1125
     - -3 to 3 %
     - met
   * - ss_bcs_hot
     - trim
     - code (temp=27 vdd=1.2)
     - 27
     -
     -
   * - ss_bcs_hot
     - trim
     - phase_deg (temp=27 vdd=1.2)
     - 22.444
     -
     -
   * - ss_bcs_hot
     - trim
     - clipped (temp=27 vdd=1.2)
     - 0
     -
     -
   * - ss_bcs_hot
     - trim
     - f0 (temp=27 vdd=1.2)
     - 1011.1
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99075
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 1.0846
     - -3 to 3 %
     - met
   * - ss_bcs_hot
     - trim
     - code (temp=27 vdd=1.32)
     - 27
     -
     -
   * - ss_bcs_hot
     - trim
     - phase_deg (temp=27 vdd=1.32)
     - 22.444
     -
     -
   * - ss_bcs_hot
     - trim
     - clipped (temp=27 vdd=1.32)
     - 0
     -
     -
   * - ss_bcs_hot
     - trim
     - f0 (temp=27 vdd=1.32)
     - 1010.8
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99107
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - 0.077903
     - -3 to 3 %
     - met
   * - ss_bcs_hot
     - trim
     - code (temp=85 vdd=1.08)
     - 27
     -
     -
   * - ss_bcs_hot
     - trim
     - phase_deg (temp=85 vdd=1.08)
     - 22.444
     -
     -
   * - ss_bcs_hot
     - trim
     - clipped (temp=85 vdd=1.08)
     - 0
     -
     -
   * - ss_bcs_hot
     - trim
     - f0 (temp=85 vdd=1.08)
     - 1000.8
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.08)
     - 0.99227
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - 0.050547
     - -3 to 3 %
     - met
   * - ss_bcs_hot
     - trim
     - code (temp=85 vdd=1.2)
     - 27
     -
     -
   * - ss_bcs_hot
     - trim
     - phase_deg (temp=85 vdd=1.2)
     - 22.444
     -
     -
   * - ss_bcs_hot
     - trim
     - clipped (temp=85 vdd=1.2)
     - 0
     -
     -
   * - ss_bcs_hot
     - trim
     - f0 (temp=85 vdd=1.2)
     - 1000.5
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.2)
     - 0.99252
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - 0.023113
     - -3 to 3 %
     - met
   * - ss_bcs_hot
     - trim
     - code (temp=85 vdd=1.32)
     - 27
     -
     -
   * - ss_bcs_hot
     - trim
     - phase_deg (temp=85 vdd=1.32)
     - 22.444
     -
     -
   * - ss_bcs_hot
     - trim
     - clipped (temp=85 vdd=1.32)
     - 0
     -
     -
   * - ss_bcs_hot
     - trim
     - f0 (temp=85 vdd=1.32)
     - 1000.2
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.32)
     - 0.99282
     -
     -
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
     - 0.27857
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
     - 0.29625
     -
     -
   * - ff_wcs_hot
     - ddcc
     - offset_mv
     - 1.5237
     -
     -
   * - ff_wcs_hot
     - ddcc
     - copy_error_na
     - 0.024003
     -
     -
   * - ff_wcs_hot
     - ddcc
     - copy_vsd_ut
     - 8.5439
     -
     -
   * - ff_wcs_hot
     - ddcc
     - y_leak_pa
     - 0.86109
     -
     -
   * - ff_wcs_hot
     - ddcc
     - offset3_mv
     - 1.1915
     -
     -
   * - ff_wcs_hot
     - ddcc
     - gm_flatness
     - 0.97365
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_phase_deg
     - -0.08081
     -
     -
   * - ff_wcs_hot
     - ddcc
     - integrator_phase_deg
     - -0.31933
     -
     -
   * - ff_wcs_hot
     - ddcc
     - gm_pair1_us
     - 0.32753
     -
     -
   * - ff_wcs_hot
     - ddcc
     - gm_pair2_us
     - 0.32753
     -
     -
   * - ff_wcs_hot
     - ddcc
     - gm_ratio
     - 1
     -
     -
   * - ff_wcs_hot
     - ddcc
     - pm_role1_deg
     - 66.959
     -
     -
   * - ff_wcs_hot
     - ddcc
     - pm_role3_deg
     - 71.396
     -
     -
   * - ff_wcs_hot
     - ddcc
     - loop_gain1_db
     - 52.629
     -
     -
   * - ff_wcs_hot
     - ddcc
     - bandwidth1_khz
     - 39.321
     -
     -
   * - ff_wcs_hot
     - ddcc
     - bandwidth3_khz
     - 87.82
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_rout_min_gohm
     - 3.5865
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_noise_fa
     - 234.45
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
     - 6.8621
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r13_mohm
     - 8.6751
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r31_mohm
     - 11.191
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
     - 0.047474
     -
     -
   * - ff_wcs_hot
     - trim_res
     - ratio13_error_pct
     - -0.0034168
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
     - z_lowpass
     - rg_code0_mohm
     - 1.7267
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - rg_code13_mohm
     - 2.174
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - rg_code31_mohm
     - 2.7983
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_code0_us
     - 3.8151
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_code13_us
     - 6.4346
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_code31_us
     - 11.574
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_ratio_31_0
     - 3.0337
     -
     -
   * - ff_wcs_hot
     - q
     - q
     - 1.0015
     - 0.9 to 1.1
     - met
   * - ff_wcs_hot
     - q
     - peak_gain
     - 0.99788
     -
     -
   * - ff_wcs_hot
     - q
     - f0
     - 989.68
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
     - 61.447
     -
     -
   * - ff_wcs_hot
     - stability
     - pm2
     - 60.238
     -
     -
   * - ff_wcs_hot
     - stability
     - pm3
     - 73.625
     -
     -
   * - ff_wcs_hot
     - stability
     - pm4
     - 77.44
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_trimmed
     - 60.89
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_code0
     - 60.238
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_code31
     - 69.808
     -
     -
   * - ff_wcs_hot
     - stability
     - code
     - 2
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_min_deg
     - 60.238
     - >= 55 deg
     - met
   * - ff_wcs_hot
     - response
     - error_lp
     - 0.014801
     -
     -
   * - ff_wcs_hot
     - response
     - error_bp
     - 0.015821
     -
     -
   * - ff_wcs_hot
     - response
     - error_hp
     - 0.044673
     -
     -
   * - ff_wcs_hot
     - response
     - error_bs
     - 0.038666
     -
     -
   * - ff_wcs_hot
     - response
     - error_ap
     - 0.040031
     -
     -
   * - ff_wcs_hot
     - response
     - max_error
     - 0.044673
     - <= 0.05
     - met
   * - ff_wcs_hot
     - response
     - f0
     - 989.69
     -
     -
   * - ff_wcs_hot
     - response
     - q
     - 1.0016
     -
     -
   * - ff_wcs_hot
     - response
     - code
     - 2
     -
     -
   * - ff_wcs_hot
     - response
     - phase_deg
     - -21.087
     -
     -
   * - ff_wcs_hot
     - response
     - clipped
     - 0
     -
     -
   * - ff_wcs_hot
     - response
     - phase_f0_deg
     - -0.83152
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.5246
     - -3 to 3 %
     - met
   * - ff_wcs_hot
     - trim
     - code (temp=-20 vdd=1.08)
     - 2
     -
     -
   * - ff_wcs_hot
     - trim
     - phase_deg (temp=-20 vdd=1.08)
     - -21.087
     -
     -
   * - ff_wcs_hot
     - trim
     - clipped (temp=-20 vdd=1.08)
     - 0
     -
     -
   * - ff_wcs_hot
     - trim
     - f0 (temp=-20 vdd=1.08)
     - 1015.2
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99292
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.5364
     - -3 to 3 %
     - met
   * - ff_wcs_hot
     - trim
     - code (temp=-20 vdd=1.2)
     - 2
     -
     -
   * - ff_wcs_hot
     - trim
     - phase_deg (temp=-20 vdd=1.2)
     - -21.087
     -
     -
   * - ff_wcs_hot
     - trim
     - clipped (temp=-20 vdd=1.2)
     - 0
     -
     -
   * - ff_wcs_hot
     - trim
     - f0 (temp=-20 vdd=1.2)
     - 1015.4
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99277
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.5364
     - -3 to 3 %
     - met
   * - ff_wcs_hot
     - trim
     - code (temp=-20 vdd=1.32)
     - 2
     -
     -
   * - ff_wcs_hot
     - trim
     - phase_deg (temp=-20 vdd=1.32)
     - -21.087
     -
     -
   * - ff_wcs_hot
     - trim
     - clipped (temp=-20 vdd=1.32)
     - 0
     -
     -
   * - ff_wcs_hot
     - trim
     - f0 (temp=-20 vdd=1.32)
     - 1015.4
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99271
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.80714
     - -3 to 3 %
     - met
   * - ff_wcs_hot
     - trim
     - code (temp=27 vdd=1.08)
     - 2
     -
     -
   * - ff_wcs_hot
     - trim
     - phase_deg (temp=27 vdd=1.08)
     - -21.087
     -
     -
   * - ff_wcs_hot
     - trim
     - clipped (temp=27 vdd=1.08)
     - 0
     -
     -
   * - ff_wcs_hot
     - trim
     - f0 (temp=27 vdd=1.08)
     - 1008.1
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.08)
     - 0.99423
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.80835
     - -3 to 3 %
     - met
   * - ff_wcs_hot
     - trim
     - code (temp=27 vdd=1.2)
     - 2
     -
     -
   * - ff_wcs_hot
     - trim
     - phase_deg (temp=27 vdd=1.2)
     - -21.087
     -
     -
   * - ff_wcs_hot
     - trim
     - clipped (temp=27 vdd=1.2)
     - 0
     -
     -
   * - ff_wcs_hot
     - trim
     - f0 (temp=27 vdd=1.2)
     - 1008.1
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.2)
     - 0.9941
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.79922
     - -3 to 3 %
     - met
   * - ff_wcs_hot
     - trim
     - code (temp=27 vdd=1.32)
     - 2
     -
     -
   * - ff_wcs_hot
     - trim
     - phase_deg (temp=27 vdd=1.32)
     - -21.087
     -
     -
   * - ff_wcs_hot
     - trim
     - clipped (temp=27 vdd=1.32)
     - 0
     -
     -
   * - ff_wcs_hot
     - trim
     - f0 (temp=27 vdd=1.32)
     - 1008
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99402
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.99715
     - -3 to 3 %
     - met
   * - ff_wcs_hot
     - trim
     - code (temp=85 vdd=1.08)
     - 2
     -
     -
   * - ff_wcs_hot
     - trim
     - phase_deg (temp=85 vdd=1.08)
     - -21.087
     -
     -
   * - ff_wcs_hot
     - trim
     - clipped (temp=85 vdd=1.08)
     - 0
     -
     -
   * - ff_wcs_hot
     - trim
     - f0 (temp=85 vdd=1.08)
     - 990.03
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0019
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -1.0098
     - -3 to 3 %
     - met
   * - ff_wcs_hot
     - trim
     - code (temp=85 vdd=1.2)
     - 2
     -
     -
   * - ff_wcs_hot
     - trim
     - phase_deg (temp=85 vdd=1.2)
     - -21.087
     -
     -
   * - ff_wcs_hot
     - trim
     - clipped (temp=85 vdd=1.2)
     - 0
     -
     -
   * - ff_wcs_hot
     - trim
     - f0 (temp=85 vdd=1.2)
     - 989.9
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0017
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -1.0317
     - -3 to 3 %
     - met
   * - ff_wcs_hot
     - trim
     - code (temp=85 vdd=1.32)
     - 2
     -
     -
   * - ff_wcs_hot
     - trim
     - phase_deg (temp=85 vdd=1.32)
     - -21.087
     -
     -
   * - ff_wcs_hot
     - trim
     - clipped (temp=85 vdd=1.32)
     - 0
     -
     -
   * - ff_wcs_hot
     - trim
     - f0 (temp=85 vdd=1.32)
     - 989.68
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0015
     -
     -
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
     - 0.44806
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
     - 0.33332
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
     - 0.46884
     -
     -
   * - ff_wcs_cold
     - ddcc
     - offset_mv
     - 0.44859
     -
     -
   * - ff_wcs_cold
     - ddcc
     - copy_error_na
     - 0.011003
     -
     -
   * - ff_wcs_cold
     - ddcc
     - copy_vsd_ut
     - 11.564
     -
     -
   * - ff_wcs_cold
     - ddcc
     - y_leak_pa
     - 0.03908
     -
     -
   * - ff_wcs_cold
     - ddcc
     - offset3_mv
     - 0.29639
     -
     -
   * - ff_wcs_cold
     - ddcc
     - gm_flatness
     - 0.98203
     -
     -
   * - ff_wcs_cold
     - ddcc
     - z_phase_deg
     - -0.068616
     -
     -
   * - ff_wcs_cold
     - ddcc
     - integrator_phase_deg
     - -0.080004
     -
     -
   * - ff_wcs_cold
     - ddcc
     - gm_pair1_us
     - 0.35436
     -
     -
   * - ff_wcs_cold
     - ddcc
     - gm_pair2_us
     - 0.35436
     -
     -
   * - ff_wcs_cold
     - ddcc
     - gm_ratio
     - 1
     -
     -
   * - ff_wcs_cold
     - ddcc
     - pm_role1_deg
     - 67.487
     -
     -
   * - ff_wcs_cold
     - ddcc
     - pm_role3_deg
     - 75.299
     -
     -
   * - ff_wcs_cold
     - ddcc
     - loop_gain1_db
     - 65.764
     -
     -
   * - ff_wcs_cold
     - ddcc
     - bandwidth1_khz
     - 44.163
     -
     -
   * - ff_wcs_cold
     - ddcc
     - bandwidth3_khz
     - 87.948
     -
     -
   * - ff_wcs_cold
     - ddcc
     - z_rout_min_gohm
     - 5.6766
     -
     -
   * - ff_wcs_cold
     - ddcc
     - z_noise_fa
     - 204.85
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
     - 3.2074
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r0_mohm
     - 6.7382
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r13_mohm
     - 8.52
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r31_mohm
     - 10.991
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r0_error_pct
     - 9.242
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
     - 9.2101
     -
     -
   * - ff_wcs_cold
     - trim_res
     - ratio0_error_pct
     - 0.029215
     -
     -
   * - ff_wcs_cold
     - trim_res
     - ratio13_error_pct
     - -0.0045001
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
     - z_lowpass
     - rg_code0_mohm
     - 1.6951
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - rg_code13_mohm
     - 2.1346
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - rg_code31_mohm
     - 2.7478
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_code0_us
     - 3.4687
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_code13_us
     - 6.1953
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_code31_us
     - 11.364
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_ratio_31_0
     - 3.2763
     -
     -
   * - ff_wcs_cold
     - q
     - q
     - 0.99271
     - 0.9 to 1.1
     - met
   * - ff_wcs_cold
     - q
     - peak_gain
     - 0.98893
     -
     -
   * - ff_wcs_cold
     - q
     - f0
     - 1015.4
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
     - 62.37
     -
     -
   * - ff_wcs_cold
     - stability
     - pm2
     - 61.304
     -
     -
   * - ff_wcs_cold
     - stability
     - pm3
     - 79.201
     -
     -
   * - ff_wcs_cold
     - stability
     - pm4
     - 81.246
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_trimmed
     - 62.073
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_code0
     - 61.304
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_code31
     - 71.117
     -
     -
   * - ff_wcs_cold
     - stability
     - code
     - 2
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_min_deg
     - 61.304
     - >= 55 deg
     - met
   * - ff_wcs_cold
     - response
     - error_lp
     - 0.0064613
     -
     -
   * - ff_wcs_cold
     - response
     - error_bp
     - 0.015863
     -
     -
   * - ff_wcs_cold
     - response
     - error_hp
     - 0.041606
     -
     -
   * - ff_wcs_cold
     - response
     - error_bs
     - 0.038501
     -
     -
   * - ff_wcs_cold
     - response
     - error_ap
     - 0.041968
     -
     -
   * - ff_wcs_cold
     - response
     - max_error
     - 0.041968
     - <= 0.05
     - met
   * - ff_wcs_cold
     - response
     - f0
     - 1015.4
     -
     -
   * - ff_wcs_cold
     - response
     - q
     - 0.99272
     -
     -
   * - ff_wcs_cold
     - response
     - code
     - 2
     -
     -
   * - ff_wcs_cold
     - response
     - phase_deg
     - -21.087
     -
     -
   * - ff_wcs_cold
     - response
     - clipped
     - 0
     -
     -
   * - ff_wcs_cold
     - response
     - phase_f0_deg
     - -0.61915
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.5246
     - -3 to 3 %
     - met
   * - ff_wcs_cold
     - trim
     - code (temp=-20 vdd=1.08)
     - 2
     -
     -
   * - ff_wcs_cold
     - trim
     - phase_deg (temp=-20 vdd=1.08)
     - -21.087
     -
     -
   * - ff_wcs_cold
     - trim
     - clipped (temp=-20 vdd=1.08)
     - 0
     -
     -
   * - ff_wcs_cold
     - trim
     - f0 (temp=-20 vdd=1.08)
     - 1015.2
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99292
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.5364
     - -3 to 3 %
     - met
   * - ff_wcs_cold
     - trim
     - code (temp=-20 vdd=1.2)
     - 2
     -
     -
   * - ff_wcs_cold
     - trim
     - phase_deg (temp=-20 vdd=1.2)
     - -21.087
     -
     -
   * - ff_wcs_cold
     - trim
     - clipped (temp=-20 vdd=1.2)
     - 0
     -
     -
   * - ff_wcs_cold
     - trim
     - f0 (temp=-20 vdd=1.2)
     - 1015.4
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99277
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.5364
     - -3 to 3 %
     - met
   * - ff_wcs_cold
     - trim
     - code (temp=-20 vdd=1.32)
     - 2
     -
     -
   * - ff_wcs_cold
     - trim
     - phase_deg (temp=-20 vdd=1.32)
     - -21.087
     -
     -
   * - ff_wcs_cold
     - trim
     - clipped (temp=-20 vdd=1.32)
     - 0
     -
     -
   * - ff_wcs_cold
     - trim
     - f0 (temp=-20 vdd=1.32)
     - 1015.4
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99271
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.80714
     - -3 to 3 %
     - met
   * - ff_wcs_cold
     - trim
     - code (temp=27 vdd=1.08)
     - 2
     -
     -
   * - ff_wcs_cold
     - trim
     - phase_deg (temp=27 vdd=1.08)
     - -21.087
     -
     -
   * - ff_wcs_cold
     - trim
     - clipped (temp=27 vdd=1.08)
     - 0
     -
     -
   * - ff_wcs_cold
     - trim
     - f0 (temp=27 vdd=1.08)
     - 1008.1
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 0.99423
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.80835
     - -3 to 3 %
     - met
   * - ff_wcs_cold
     - trim
     - code (temp=27 vdd=1.2)
     - 2
     -
     -
   * - ff_wcs_cold
     - trim
     - phase_deg (temp=27 vdd=1.2)
     - -21.087
     -
     -
   * - ff_wcs_cold
     - trim
     - clipped (temp=27 vdd=1.2)
     - 0
     -
     -
   * - ff_wcs_cold
     - trim
     - f0 (temp=27 vdd=1.2)
     - 1008.1
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 0.9941
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.79922
     - -3 to 3 %
     - met
   * - ff_wcs_cold
     - trim
     - code (temp=27 vdd=1.32)
     - 2
     -
     -
   * - ff_wcs_cold
     - trim
     - phase_deg (temp=27 vdd=1.32)
     - -21.087
     -
     -
   * - ff_wcs_cold
     - trim
     - clipped (temp=27 vdd=1.32)
     - 0
     -
     -
   * - ff_wcs_cold
     - trim
     - f0 (temp=27 vdd=1.32)
     - 1008
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99402
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.99715
     - -3 to 3 %
     - met
   * - ff_wcs_cold
     - trim
     - code (temp=85 vdd=1.08)
     - 2
     -
     -
   * - ff_wcs_cold
     - trim
     - phase_deg (temp=85 vdd=1.08)
     - -21.087
     -
     -
   * - ff_wcs_cold
     - trim
     - clipped (temp=85 vdd=1.08)
     - 0
     -
     -
   * - ff_wcs_cold
     - trim
     - f0 (temp=85 vdd=1.08)
     - 990.03
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0019
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -1.0098
     - -3 to 3 %
     - met
   * - ff_wcs_cold
     - trim
     - code (temp=85 vdd=1.2)
     - 2
     -
     -
   * - ff_wcs_cold
     - trim
     - phase_deg (temp=85 vdd=1.2)
     - -21.087
     -
     -
   * - ff_wcs_cold
     - trim
     - clipped (temp=85 vdd=1.2)
     - 0
     -
     -
   * - ff_wcs_cold
     - trim
     - f0 (temp=85 vdd=1.2)
     - 989.9
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0017
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -1.0317
     - -3 to 3 %
     - met
   * - ff_wcs_cold
     - trim
     - code (temp=85 vdd=1.32)
     - 2
     -
     -
   * - ff_wcs_cold
     - trim
     - phase_deg (temp=85 vdd=1.32)
     - -21.087
     -
     -
   * - ff_wcs_cold
     - trim
     - clipped (temp=85 vdd=1.32)
     - 0
     -
     -
   * - ff_wcs_cold
     - trim
     - f0 (temp=85 vdd=1.32)
     - 989.68
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0015
     -
     -

Failed runs
-----------

Every run finished and printed its figures.
