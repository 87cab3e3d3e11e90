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

Run of ``make crossings`` on 2026-12-25, on commit 7a588ad. It took 16.4 minutes.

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
     - 0.43099
     -
     -
   * - ss_cold
     - ddcc
     - copy_error_na
     - -0.010013
     -
     -
   * - ss_cold
     - ddcc
     - copy_vsd_ut
     - 8.8443
     -
     -
   * - ss_cold
     - ddcc
     - y_leak_pa
     - 0.096811
     -
     -
   * - ss_cold
     - ddcc
     - offset3_mv
     - 0.26361
     -
     -
   * - ss_cold
     - ddcc
     - offset4_mv
     - 0.2636
     -
     -
   * - ss_cold
     - ddcc
     - y_leak3_pa
     - 0.10125
     -
     -
   * - ss_cold
     - ddcc
     - gm_flatness
     - 0.9749
     -
     -
   * - ss_cold
     - ddcc
     - z_phase_deg
     - -1.1853
     -
     -
   * - ss_cold
     - ddcc
     - integrator_phase_deg
     - -0.5217
     -
     -
   * - ss_cold
     - ddcc
     - gm_pair1_us
     - 0.38396
     -
     -
   * - ss_cold
     - ddcc
     - gm_pair2_us
     - 0.38396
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
     - x_gm_us
     - 0.59634
     -
     -
   * - ss_cold
     - ddcc
     - pm_role1_deg
     - 78.973
     -
     -
   * - ss_cold
     - ddcc
     - pm_role3_deg
     - 74.277
     -
     -
   * - ss_cold
     - ddcc
     - loop_gain1_db
     - 62.014
     -
     -
   * - ss_cold
     - ddcc
     - bandwidth1_khz
     - 83.014
     -
     -
   * - ss_cold
     - ddcc
     - bandwidth3_khz
     - 228.88
     -
     -
   * - ss_cold
     - ddcc
     - pm_role4_deg
     - 78.086
     -
     -
   * - ss_cold
     - ddcc
     - bandwidth4_khz
     - 170.64
     -
     -
   * - ss_cold
     - ddcc
     - z_rout_min_gohm
     - 3.657
     -
     -
   * - ss_cold
     - ddcc
     - copy_vsd_top_ut
     - 8.776
     -
     -
   * - ss_cold
     - ddcc
     - z_noise_fa
     - 262.46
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
     - 6.0946
     -
     -
   * - ss_cold
     - trim_res
     - r13_mohm
     - 7.6772
     -
     -
   * - ss_cold
     - trim_res
     - r31_mohm
     - 9.8841
     -
     -
   * - ss_cold
     - trim_res
     - r0_error_pct
     - -0.11013
     -
     -
   * - ss_cold
     - trim_res
     - r13_error_pct
     - -0.51914
     -
     -
   * - ss_cold
     - trim_res
     - r31_error_pct
     - -0.70948
     -
     -
   * - ss_cold
     - trim_res
     - ratio0_error_pct
     - 0.60364
     -
     -
   * - ss_cold
     - trim_res
     - ratio13_error_pct
     - 0.1917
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
     - 1.5594
     -
     -
   * - ss_cold
     - z_lowpass
     - rg_code13_mohm
     - 1.9341
     -
     -
   * - ss_cold
     - z_lowpass
     - rg_code31_mohm
     - 2.4711
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_code0_us
     - 3.1079
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_code13_us
     - 5.4638
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_code31_us
     - 9.9321
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_ratio_31_0
     - 3.1957
     -
     -
   * - ss_cold
     - q
     - q
     - 1.0062
     - 0.9 to 1.1
     - met
   * - ss_cold
     - q
     - peak_gain
     - 1.0001
     -
     -
   * - ss_cold
     - q
     - f0
     - 1007.5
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
     - 71.28
     -
     -
   * - ss_cold
     - stability
     - pm2
     - 71.324
     -
     -
   * - ss_cold
     - stability
     - pm3
     - 75.19
     -
     -
   * - ss_cold
     - stability
     - pm4
     - 74.06
     -
     -
   * - ss_cold
     - stability
     - pm_trimmed
     - 75.19
     -
     -
   * - ss_cold
     - stability
     - pm_code0
     - 71.28
     -
     -
   * - ss_cold
     - stability
     - pm_code31
     - 74.131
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
     - 71.28
     - >= 55 deg
     - met
   * - ss_cold
     - response
     - error_lp
     - 0.010594
     -
     -
   * - ss_cold
     - response
     - error_bp
     - 0.010497
     -
     -
   * - ss_cold
     - response
     - error_hp
     - 0.020139
     -
     -
   * - ss_cold
     - response
     - error_bs
     - 0.016453
     -
     -
   * - ss_cold
     - response
     - error_ap
     - 0.025426
     -
     -
   * - ss_cold
     - response
     - max_error
     - 0.025426
     - <= 0.05
     - met
   * - ss_cold
     - response
     - f0
     - 1007.5
     -
     -
   * - ss_cold
     - response
     - q
     - 1.0063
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
     - -0.30645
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
     - -0.56641
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 0.74652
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
     - -0.30645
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
     - 1007.5
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 1.0062
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 0.86035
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
     - -0.30645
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
     - 1008.6
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 1.0041
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 0.91226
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
     - -0.30645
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
     - 1009.1
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 1.0039
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.14873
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
     - -0.30645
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
     - 1001.5
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 1.006
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.21782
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
     - -0.30645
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
     - 1002.2
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 1.0052
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.25824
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
     - -0.30645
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
     - 1002.6
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 1.0052
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.88826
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
     - -0.30645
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
     - 991.12
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0067
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.84214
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
     - -0.30645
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
     - 991.58
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0065
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.80946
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
     - -0.30645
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
     - 991.91
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0065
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
     - 0.80374
     -
     -
   * - ff_hot_low
     - ddcc
     - copy_error_na
     - -0.039633
     -
     -
   * - ff_hot_low
     - ddcc
     - copy_vsd_ut
     - 7.791
     -
     -
   * - ff_hot_low
     - ddcc
     - y_leak_pa
     - 6.3958
     -
     -
   * - ff_hot_low
     - ddcc
     - offset3_mv
     - 0.87566
     -
     -
   * - ff_hot_low
     - ddcc
     - offset4_mv
     - 0.87578
     -
     -
   * - ff_hot_low
     - ddcc
     - y_leak3_pa
     - 0.74696
     -
     -
   * - ff_hot_low
     - ddcc
     - gm_flatness
     - 0.97709
     -
     -
   * - ff_hot_low
     - ddcc
     - z_phase_deg
     - -1.1259
     -
     -
   * - ff_hot_low
     - ddcc
     - integrator_phase_deg
     - -0.59933
     -
     -
   * - ff_hot_low
     - ddcc
     - gm_pair1_us
     - 0.35967
     -
     -
   * - ff_hot_low
     - ddcc
     - gm_pair2_us
     - 0.35966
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
     - x_gm_us
     - 0.52244
     -
     -
   * - ff_hot_low
     - ddcc
     - pm_role1_deg
     - 79.589
     -
     -
   * - ff_hot_low
     - ddcc
     - pm_role3_deg
     - 71.581
     -
     -
   * - ff_hot_low
     - ddcc
     - loop_gain1_db
     - 58.774
     -
     -
   * - ff_hot_low
     - ddcc
     - bandwidth1_khz
     - 67.621
     -
     -
   * - ff_hot_low
     - ddcc
     - bandwidth3_khz
     - 227.33
     -
     -
   * - ff_hot_low
     - ddcc
     - pm_role4_deg
     - 75.935
     -
     -
   * - ff_hot_low
     - ddcc
     - bandwidth4_khz
     - 164.33
     -
     -
   * - ff_hot_low
     - ddcc
     - z_rout_min_gohm
     - 0.73211
     -
     -
   * - ff_hot_low
     - ddcc
     - copy_vsd_top_ut
     - 7.3803
     -
     -
   * - ff_hot_low
     - ddcc
     - z_noise_fa
     - 290.03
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
     - 6.1721
     -
     -
   * - ff_hot_low
     - trim_res
     - r13_mohm
     - 7.803
     -
     -
   * - ff_hot_low
     - trim_res
     - r31_mohm
     - 10.064
     -
     -
   * - ff_hot_low
     - trim_res
     - r0_error_pct
     - 1.1613
     -
     -
   * - ff_hot_low
     - trim_res
     - r13_error_pct
     - 1.1115
     -
     -
   * - ff_hot_low
     - trim_res
     - r31_error_pct
     - 1.0973
     -
     -
   * - ff_hot_low
     - trim_res
     - ratio0_error_pct
     - 0.063305
     -
     -
   * - ff_hot_low
     - trim_res
     - ratio13_error_pct
     - 0.014014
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
     - 1.562
     -
     -
   * - ff_hot_low
     - z_lowpass
     - rg_code13_mohm
     - 1.9588
     -
     -
   * - ff_hot_low
     - z_lowpass
     - rg_code31_mohm
     - 2.5165
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_code0_us
     - 3.38
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_code13_us
     - 5.6512
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_code31_us
     - 10.114
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_ratio_31_0
     - 2.9924
     -
     -
   * - ff_hot_low
     - q
     - q
     - 1.0078
     - 0.9 to 1.1
     - met
   * - ff_hot_low
     - q
     - peak_gain
     - 1.0006
     -
     -
   * - ff_hot_low
     - q
     - f0
     - 987.81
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
     - 69.794
     -
     -
   * - ff_hot_low
     - stability
     - pm2
     - 69.846
     -
     -
   * - ff_hot_low
     - stability
     - pm3
     - 71.924
     -
     -
   * - ff_hot_low
     - stability
     - pm4
     - 70.517
     -
     -
   * - ff_hot_low
     - stability
     - pm_trimmed
     - 71.925
     -
     -
   * - ff_hot_low
     - stability
     - pm_code0
     - 69.794
     -
     -
   * - ff_hot_low
     - stability
     - pm_code31
     - 71.924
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
     - 69.794
     - >= 55 deg
     - met
   * - ff_hot_low
     - response
     - error_lp
     - 0.012403
     -
     -
   * - ff_hot_low
     - response
     - error_bp
     - 0.011711
     -
     -
   * - ff_hot_low
     - response
     - error_hp
     - 0.021262
     -
     -
   * - ff_hot_low
     - response
     - error_bs
     - 0.017342
     -
     -
   * - ff_hot_low
     - response
     - error_ap
     - 0.02773
     -
     -
   * - ff_hot_low
     - response
     - max_error
     - 0.02773
     - <= 0.05
     - met
   * - ff_hot_low
     - response
     - f0
     - 987.81
     -
     -
   * - ff_hot_low
     - response
     - q
     - 1.0078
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
     - -0.35381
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
     - -0.64402
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 0.81973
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
     - -0.35381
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
     - 1008.2
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.08)
     - 1.0033
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 0.86607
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
     - -0.35381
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
     - 1008.7
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.2)
     - 1.0033
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 0.91041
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
     - -0.35381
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
     - 1009.1
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.32)
     - 1.0033
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.12833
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
     - -0.35381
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
     - 1001.3
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.08)
     - 1.0043
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.17766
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
     - -0.35381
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
     - 1001.8
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.2)
     - 1.0042
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.22721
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
     - -0.35381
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
     - 1002.3
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.32)
     - 1.0041
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -1.2194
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
     - -0.35381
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
     - 987.81
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0078
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -1.162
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
     - -0.35381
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
     - 988.38
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0076
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -1.1019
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
     - -0.35381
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
     - 988.98
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0073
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
     - 0.49429
     -
     -
   * - ss_bcs_cold
     - ddcc
     - copy_error_na
     - -0.0094613
     -
     -
   * - ss_bcs_cold
     - ddcc
     - copy_vsd_ut
     - 8.0492
     -
     -
   * - ss_bcs_cold
     - ddcc
     - y_leak_pa
     - 0.11546
     -
     -
   * - ss_bcs_cold
     - ddcc
     - offset3_mv
     - 0.28912
     -
     -
   * - ss_bcs_cold
     - ddcc
     - offset4_mv
     - 0.28912
     -
     -
   * - ss_bcs_cold
     - ddcc
     - y_leak3_pa
     - 0.09015
     -
     -
   * - ss_bcs_cold
     - ddcc
     - gm_flatness
     - 0.96697
     -
     -
   * - ss_bcs_cold
     - ddcc
     - z_phase_deg
     - -0.9412
     -
     -
   * - ss_bcs_cold
     - ddcc
     - integrator_phase_deg
     - -0.34213
     -
     -
   * - ss_bcs_cold
     - ddcc
     - gm_pair1_us
     - 0.41881
     -
     -
   * - ss_bcs_cold
     - ddcc
     - gm_pair2_us
     - 0.41882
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
     - x_gm_us
     - 0.62893
     -
     -
   * - ss_bcs_cold
     - ddcc
     - pm_role1_deg
     - 77.975
     -
     -
   * - ss_bcs_cold
     - ddcc
     - pm_role3_deg
     - 71.402
     -
     -
   * - ss_bcs_cold
     - ddcc
     - loop_gain1_db
     - 61.874
     -
     -
   * - ss_bcs_cold
     - ddcc
     - bandwidth1_khz
     - 89.615
     -
     -
   * - ss_bcs_cold
     - ddcc
     - bandwidth3_khz
     - 296.12
     -
     -
   * - ss_bcs_cold
     - ddcc
     - pm_role4_deg
     - 76.308
     -
     -
   * - ss_bcs_cold
     - ddcc
     - bandwidth4_khz
     - 211.89
     -
     -
   * - ss_bcs_cold
     - ddcc
     - z_rout_min_gohm
     - 3.4047
     -
     -
   * - ss_bcs_cold
     - ddcc
     - copy_vsd_top_ut
     - 8.0023
     -
     -
   * - ss_bcs_cold
     - ddcc
     - z_noise_fa
     - 271.47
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
     - 5.4888
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r13_mohm
     - 6.9111
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r31_mohm
     - 8.896
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r0_error_pct
     - -10.038
     -
     -
   * - ss_bcs_cold
     - trim_res
     - r13_error_pct
     - -10.446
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
     - 0.66857
     -
     -
   * - ss_bcs_cold
     - trim_res
     - ratio13_error_pct
     - 0.21251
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
     - 1.4075
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - rg_code13_mohm
     - 1.7425
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - rg_code31_mohm
     - 2.2241
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_code0_us
     - 2.6155
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_code13_us
     - 4.5348
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_code31_us
     - 8.1731
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_ratio_31_0
     - 3.1249
     -
     -
   * - ss_bcs_cold
     - q
     - q
     - 1.0076
     - 0.9 to 1.1
     - met
   * - ss_bcs_cold
     - q
     - peak_gain
     - 1.0011
     -
     -
   * - ss_bcs_cold
     - q
     - f0
     - 1013.3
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
     - 69.152
     -
     -
   * - ss_bcs_cold
     - stability
     - pm2
     - 69.302
     -
     -
   * - ss_bcs_cold
     - stability
     - pm3
     - 72.131
     -
     -
   * - ss_bcs_cold
     - stability
     - pm4
     - 71.284
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_trimmed
     - 72.131
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_code0
     - 69.152
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_code31
     - 72.131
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
     - 69.152
     - >= 55 deg
     - met
   * - ss_bcs_cold
     - response
     - error_lp
     - 0.011089
     -
     -
   * - ss_bcs_cold
     - response
     - error_bp
     - 0.01032
     -
     -
   * - ss_bcs_cold
     - response
     - error_hp
     - 0.016715
     -
     -
   * - ss_bcs_cold
     - response
     - error_bs
     - 0.012837
     -
     -
   * - ss_bcs_cold
     - response
     - error_ap
     - 0.027189
     -
     -
   * - ss_bcs_cold
     - response
     - max_error
     - 0.027189
     - <= 0.05
     - met
   * - ss_bcs_cold
     - response
     - f0
     - 1013.3
     -
     -
   * - ss_bcs_cold
     - response
     - q
     - 1.0077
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
     - 22.437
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
     - -0.56094
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.3273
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
     - 22.437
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
     - 1013.3
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 1.0076
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.3965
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
     - 22.437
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
     - 1014
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 1.0067
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.4355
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
     - 22.437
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
     - 1014.4
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 1.0067
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.70107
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
     - 22.437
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
     - 1007
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 1.0081
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.74597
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
     - 22.437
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
     - 1007.5
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 1.0078
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.77858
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
     - 22.437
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
     - 1007.8
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 1.008
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.34509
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
     - 22.437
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
     - 996.55
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0092
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.31203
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
     - 22.437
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
     - 996.88
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0092
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.28475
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
     - 22.437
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
     - 997.15
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0094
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
     - 0.76647
     -
     -
   * - ss_bcs_hot
     - ddcc
     - copy_error_na
     - -0.026687
     -
     -
   * - ss_bcs_hot
     - ddcc
     - copy_vsd_ut
     - 6.2554
     -
     -
   * - ss_bcs_hot
     - ddcc
     - y_leak_pa
     - 0.34284
     -
     -
   * - ss_bcs_hot
     - ddcc
     - offset3_mv
     - 0.51773
     -
     -
   * - ss_bcs_hot
     - ddcc
     - offset4_mv
     - 0.51777
     -
     -
   * - ss_bcs_hot
     - ddcc
     - y_leak3_pa
     - 0.044853
     -
     -
   * - ss_bcs_hot
     - ddcc
     - gm_flatness
     - 0.97023
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_phase_deg
     - -0.87198
     -
     -
   * - ss_bcs_hot
     - ddcc
     - integrator_phase_deg
     - -0.42052
     -
     -
   * - ss_bcs_hot
     - ddcc
     - gm_pair1_us
     - 0.37988
     -
     -
   * - ss_bcs_hot
     - ddcc
     - gm_pair2_us
     - 0.37988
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
     - x_gm_us
     - 0.53961
     -
     -
   * - ss_bcs_hot
     - ddcc
     - pm_role1_deg
     - 78.361
     -
     -
   * - ss_bcs_hot
     - ddcc
     - pm_role3_deg
     - 67.903
     -
     -
   * - ss_bcs_hot
     - ddcc
     - loop_gain1_db
     - 61.915
     -
     -
   * - ss_bcs_hot
     - ddcc
     - bandwidth1_khz
     - 70.69
     -
     -
   * - ss_bcs_hot
     - ddcc
     - bandwidth3_khz
     - 294.62
     -
     -
   * - ss_bcs_hot
     - ddcc
     - pm_role4_deg
     - 73.646
     -
     -
   * - ss_bcs_hot
     - ddcc
     - bandwidth4_khz
     - 203.55
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_rout_min_gohm
     - 0.89505
     -
     -
   * - ss_bcs_hot
     - ddcc
     - copy_vsd_top_ut
     - 6.162
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_noise_fa
     - 300.51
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
     - 5.5629
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r13_mohm
     - 7.0272
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r31_mohm
     - 9.0589
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r0_error_pct
     - -8.8238
     -
     -
   * - ss_bcs_hot
     - trim_res
     - r13_error_pct
     - -8.9422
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
     - 0.19232
     -
     -
   * - ss_bcs_hot
     - trim_res
     - ratio13_error_pct
     - 0.062215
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
     - 1.4256
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - rg_code13_mohm
     - 1.7712
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - rg_code31_mohm
     - 2.265
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_code0_us
     - 2.6523
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_code13_us
     - 4.6114
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_code31_us
     - 8.3256
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_ratio_31_0
     - 3.139
     -
     -
   * - ss_bcs_hot
     - q
     - q
     - 1.0092
     - 0.9 to 1.1
     - met
   * - ss_bcs_hot
     - q
     - peak_gain
     - 1.0033
     -
     -
   * - ss_bcs_hot
     - q
     - f0
     - 996.55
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
     - 67.346
     -
     -
   * - ss_bcs_hot
     - stability
     - pm2
     - 67.545
     -
     -
   * - ss_bcs_hot
     - stability
     - pm3
     - 67.865
     -
     -
   * - ss_bcs_hot
     - stability
     - pm4
     - 66.924
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_trimmed
     - 67.865
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_code0
     - 66.924
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_code31
     - 67.865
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
     - 66.924
     - >= 55 deg
     - met
   * - ss_bcs_hot
     - response
     - error_lp
     - 0.015272
     -
     -
   * - ss_bcs_hot
     - response
     - error_bp
     - 0.013706
     -
     -
   * - ss_bcs_hot
     - response
     - error_hp
     - 0.018948
     -
     -
   * - ss_bcs_hot
     - response
     - error_bs
     - 0.013673
     -
     -
   * - ss_bcs_hot
     - response
     - error_ap
     - 0.033177
     -
     -
   * - ss_bcs_hot
     - response
     - max_error
     - 0.033177
     - <= 0.05
     - met
   * - ss_bcs_hot
     - response
     - f0
     - 996.56
     -
     -
   * - ss_bcs_hot
     - response
     - q
     - 1.009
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
     - 22.437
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
     - -0.72781
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.3273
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
     - 22.437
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
     - 1013.3
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.08)
     - 1.0076
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.3965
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
     - 22.437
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
     - 1014
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.2)
     - 1.0067
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.4355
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
     - 22.437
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
     - 1014.4
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.32)
     - 1.0067
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.70107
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
     - 22.437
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
     - 1007
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.08)
     - 1.0081
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.74597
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
     - 22.437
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
     - 1007.5
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.2)
     - 1.0078
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.77858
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
     - 22.437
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
     - 1007.8
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.32)
     - 1.008
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.34509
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
     - 22.437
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
     - 996.55
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0092
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.31203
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
     - 22.437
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
     - 996.88
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0092
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.28475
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
     - 22.437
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
     - 997.15
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0094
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
     - 1.0976
     -
     -
   * - ff_wcs_hot
     - ddcc
     - copy_error_na
     - -0.00038587
     -
     -
   * - ff_wcs_hot
     - ddcc
     - copy_vsd_ut
     - 8.6644
     -
     -
   * - ff_wcs_hot
     - ddcc
     - y_leak_pa
     - 11.903
     -
     -
   * - ff_wcs_hot
     - ddcc
     - offset3_mv
     - 1.2953
     -
     -
   * - ff_wcs_hot
     - ddcc
     - offset4_mv
     - 1.2955
     -
     -
   * - ff_wcs_hot
     - ddcc
     - y_leak3_pa
     - 2.8937
     -
     -
   * - ff_wcs_hot
     - ddcc
     - gm_flatness
     - 0.98213
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_phase_deg
     - -1.4088
     -
     -
   * - ff_wcs_hot
     - ddcc
     - integrator_phase_deg
     - -0.82098
     -
     -
   * - ff_wcs_hot
     - ddcc
     - gm_pair1_us
     - 0.33614
     -
     -
   * - ff_wcs_hot
     - ddcc
     - gm_pair2_us
     - 0.33614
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
     - x_gm_us
     - 0.49868
     -
     -
   * - ff_wcs_hot
     - ddcc
     - pm_role1_deg
     - 80.838
     -
     -
   * - ff_wcs_hot
     - ddcc
     - pm_role3_deg
     - 74.1
     -
     -
   * - ff_wcs_hot
     - ddcc
     - loop_gain1_db
     - 57.76
     -
     -
   * - ff_wcs_hot
     - ddcc
     - bandwidth1_khz
     - 63.486
     -
     -
   * - ff_wcs_hot
     - ddcc
     - bandwidth3_khz
     - 182.04
     -
     -
   * - ff_wcs_hot
     - ddcc
     - pm_role4_deg
     - 77.604
     -
     -
   * - ff_wcs_hot
     - ddcc
     - bandwidth4_khz
     - 136.45
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_rout_min_gohm
     - 2.1201
     -
     -
   * - ff_wcs_hot
     - ddcc
     - copy_vsd_top_ut
     - 8.6229
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_noise_fa
     - 281.22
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
     - 6.7877
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r13_mohm
     - 8.5811
     -
     -
   * - ff_wcs_hot
     - trim_res
     - r31_mohm
     - 11.069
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
     - 11.194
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
     - 0.04748
     -
     -
   * - ff_wcs_hot
     - trim_res
     - ratio13_error_pct
     - -0.0031988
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
     - 1.7081
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - rg_code13_mohm
     - 2.1505
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - rg_code31_mohm
     - 2.768
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_code0_us
     - 3.9149
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_code13_us
     - 6.6731
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_code31_us
     - 12.076
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_ratio_31_0
     - 3.0847
     -
     -
   * - ff_wcs_hot
     - q
     - q
     - 1.0091
     - 0.9 to 1.1
     - met
   * - ff_wcs_hot
     - q
     - peak_gain
     - 1.0023
     -
     -
   * - ff_wcs_hot
     - q
     - f0
     - 991.6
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
     - 72.12
     -
     -
   * - ff_wcs_hot
     - stability
     - pm2
     - 72.023
     -
     -
   * - ff_wcs_hot
     - stability
     - pm3
     - 74.669
     -
     -
   * - ff_wcs_hot
     - stability
     - pm4
     - 73.133
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_trimmed
     - 73.033
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_code0
     - 72.023
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_code31
     - 74.669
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
     - 72.023
     - >= 55 deg
     - met
   * - ff_wcs_hot
     - response
     - error_lp
     - 0.01371
     -
     -
   * - ff_wcs_hot
     - response
     - error_bp
     - 0.012643
     -
     -
   * - ff_wcs_hot
     - response
     - error_hp
     - 0.025014
     -
     -
   * - ff_wcs_hot
     - response
     - error_bs
     - 0.020724
     -
     -
   * - ff_wcs_hot
     - response
     - error_ap
     - 0.025989
     -
     -
   * - ff_wcs_hot
     - response
     - max_error
     - 0.025989
     - <= 0.05
     - met
   * - ff_wcs_hot
     - response
     - f0
     - 991.61
     -
     -
   * - ff_wcs_hot
     - response
     - q
     - 1.0092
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
     - -21.311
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
     - -0.67272
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.4566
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
     - -21.311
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
     - 1014.6
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.08)
     - 1.0031
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.5047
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
     - -21.311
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
     - 1015
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.2)
     - 1.003
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.5442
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
     - -21.311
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
     - 1.0029
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.72432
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
     - -21.311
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
     - 1007.2
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.08)
     - 1.004
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.76931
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
     - -21.311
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
     - 1007.7
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.2)
     - 1.0038
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.81019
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
     - -21.311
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
     - 1008.1
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.32)
     - 1.0038
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.93283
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
     - -21.311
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
     - 990.67
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0096
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.88586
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
     - -21.311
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
     - 991.14
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0094
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.83984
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
     - -21.311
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
     - 991.6
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0091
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
     - 0.37417
     -
     -
   * - ff_wcs_cold
     - ddcc
     - copy_error_na
     - -0.0044365
     -
     -
   * - ff_wcs_cold
     - ddcc
     - copy_vsd_ut
     - 10.295
     -
     -
   * - ff_wcs_cold
     - ddcc
     - y_leak_pa
     - 4.948
     -
     -
   * - ff_wcs_cold
     - ddcc
     - offset3_mv
     - 0.42251
     -
     -
   * - ff_wcs_cold
     - ddcc
     - offset4_mv
     - 0.42247
     -
     -
   * - ff_wcs_cold
     - ddcc
     - y_leak3_pa
     - 0.69056
     -
     -
   * - ff_wcs_cold
     - ddcc
     - gm_flatness
     - 0.98251
     -
     -
   * - ff_wcs_cold
     - ddcc
     - z_phase_deg
     - -1.3503
     -
     -
   * - ff_wcs_cold
     - ddcc
     - integrator_phase_deg
     - -0.62577
     -
     -
   * - ff_wcs_cold
     - ddcc
     - gm_pair1_us
     - 0.35826
     -
     -
   * - ff_wcs_cold
     - ddcc
     - gm_pair2_us
     - 0.35826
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
     - x_gm_us
     - 0.57094
     -
     -
   * - ff_wcs_cold
     - ddcc
     - pm_role1_deg
     - 80.514
     -
     -
   * - ff_wcs_cold
     - ddcc
     - pm_role3_deg
     - 76.403
     -
     -
   * - ff_wcs_cold
     - ddcc
     - loop_gain1_db
     - 66.045
     -
     -
   * - ff_wcs_cold
     - ddcc
     - bandwidth1_khz
     - 74.987
     -
     -
   * - ff_wcs_cold
     - ddcc
     - bandwidth3_khz
     - 185.03
     -
     -
   * - ff_wcs_cold
     - ddcc
     - pm_role4_deg
     - 79.414
     -
     -
   * - ff_wcs_cold
     - ddcc
     - bandwidth4_khz
     - 142.53
     -
     -
   * - ff_wcs_cold
     - ddcc
     - z_rout_min_gohm
     - 5.4764
     -
     -
   * - ff_wcs_cold
     - ddcc
     - copy_vsd_top_ut
     - 10.266
     -
     -
   * - ff_wcs_cold
     - ddcc
     - z_noise_fa
     - 251.82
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
     - 6.6652
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r13_mohm
     - 8.4277
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r31_mohm
     - 10.872
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r0_error_pct
     - 9.2423
     -
     -
   * - ff_wcs_cold
     - trim_res
     - r13_error_pct
     - 9.2054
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
     - 0.029496
     -
     -
   * - ff_wcs_cold
     - trim_res
     - ratio13_error_pct
     - -0.0042457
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
     - 1.6769
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - rg_code13_mohm
     - 2.1115
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - rg_code31_mohm
     - 2.718
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_code0_us
     - 3.5757
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_code13_us
     - 6.4348
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_code31_us
     - 11.858
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_ratio_31_0
     - 3.3162
     -
     -
   * - ff_wcs_cold
     - q
     - q
     - 1.0029
     - 0.9 to 1.1
     - met
   * - ff_wcs_cold
     - q
     - peak_gain
     - 0.99646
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
     - 73.501
     -
     -
   * - ff_wcs_cold
     - stability
     - pm2
     - 73.448
     -
     -
   * - ff_wcs_cold
     - stability
     - pm3
     - 77.67
     -
     -
   * - ff_wcs_cold
     - stability
     - pm4
     - 76.105
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_trimmed
     - 74.388
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_code0
     - 73.448
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_code31
     - 74.235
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
     - 73.448
     - >= 55 deg
     - met
   * - ff_wcs_cold
     - response
     - error_lp
     - 0.0079416
     -
     -
   * - ff_wcs_cold
     - response
     - error_bp
     - 0.010141
     -
     -
   * - ff_wcs_cold
     - response
     - error_hp
     - 0.023721
     -
     -
   * - ff_wcs_cold
     - response
     - error_bs
     - 0.020965
     -
     -
   * - ff_wcs_cold
     - response
     - error_ap
     - 0.025477
     -
     -
   * - ff_wcs_cold
     - response
     - max_error
     - 0.025477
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
     - 1.0029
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
     - -21.311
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
     - -0.51201
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.4566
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
     - -21.311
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
     - 1014.6
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 1.0031
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.5047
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
     - -21.311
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
     - 1015
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 1.003
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.5442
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
     - -21.311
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
     - 1.0029
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.72432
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
     - -21.311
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
     - 1007.2
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 1.004
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.76931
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
     - -21.311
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
     - 1007.7
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 1.0038
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.81019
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
     - -21.311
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
     - 1008.1
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 1.0038
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.93283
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
     - -21.311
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
     - 990.67
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0096
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.88586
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
     - -21.311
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
     - 991.14
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0094
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.83984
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
     - -21.311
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
     - 991.6
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0091
     -
     -

Failed runs
-----------

Every run finished and printed its figures.
