Corner crossings
================

The sign-off corners tie slow transistors to low supply, cold and worst-case passives, and fast transistors
to high supply, heat and best-case passives. The ranges of the specification also allow the crossings below,
which are run once outside CI by ``make crossings``. At each crossing every block bench of ``benches/cells``
runs once through the cell-bench rules of ``mk/xschem.mk``, and the ``q``, ``stability``, ``response`` and
``trim`` benches of the whole filter run through ``signoff sim runs/crossings.toml`` without mismatch. Each of
them trims the filter first, from its BP phase at 27 C and 1.2 V as on the tester. The q, stability and response
benches then measure at the trimmed code and the crossing's own supply and temperature, and the trim bench at
-20, 27 and 85 C with 1.08, 1.2 and 1.32 V, with the crossing's transistors and passives. Where a crossing leaves the passives open they are typical, because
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

Run of ``make crossings`` on 2026-12-25, on commit c840fac (files that git does not track were present: layout/ddcc.tcl, tests/test_layout_rules.py, tools/layout_rules.py). It took 3.8 minutes.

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
     - -0.0022329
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
     - 0.51533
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
     - integrator_phase_deg
     - -0.064287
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
     - 67.245
     -
     -
   * - ss_cold
     - ddcc
     - pm_role3_deg
     - 74.282
     -
     -
   * - ss_cold
     - ddcc
     - loop_gain1_db
     - 60.103
     -
     -
   * - ss_cold
     - ddcc
     - bandwidth1_khz
     - 50.034
     -
     -
   * - ss_cold
     - ddcc
     - bandwidth3_khz
     - 110.37
     -
     -
   * - ss_cold
     - ddcc
     - z_rout_min_gohm
     - 1.6973
     -
     -
   * - ss_cold
     - ddcc
     - z_noise_fa
     - 215.49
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
     - z_lowpass
     - rg_code0_mohm
     - 1.5919
     -
     -
   * - ss_cold
     - z_lowpass
     - rg_code13_mohm
     - 1.9752
     -
     -
   * - ss_cold
     - z_lowpass
     - rg_code31_mohm
     - 2.524
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_code0_us
     - 3.054
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_code13_us
     - 5.3251
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_code31_us
     - 9.631
     -
     -
   * - ss_cold
     - z_lowpass
     - tau_ratio_31_0
     - 3.1536
     -
     -
   * - ss_cold
     - q
     - q
     - 0.99786
     - 0.9 to 1.1
     - met
   * - ss_cold
     - q
     - peak_gain
     - 0.99557
     -
     -
   * - ss_cold
     - q
     - f0
     - 1007.9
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
     - 61.883
     -
     -
   * - ss_cold
     - stability
     - pm2
     - 60.976
     -
     -
   * - ss_cold
     - stability
     - pm3
     - 71.402
     -
     -
   * - ss_cold
     - stability
     - pm4
     - 76.199
     -
     -
   * - ss_cold
     - stability
     - pm_trimmed
     - 65.72
     -
     -
   * - ss_cold
     - stability
     - pm_code0
     - 60.976
     -
     -
   * - ss_cold
     - stability
     - pm_code31
     - 69.969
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
     - 60.976
     - >= 55 deg
     - met
   * - ss_cold
     - response
     - error_lp
     - 0.015026
     -
     -
   * - ss_cold
     - response
     - error_bp
     - 0.017669
     -
     -
   * - ss_cold
     - response
     - error_hp
     - 0.03665
     -
     -
   * - ss_cold
     - response
     - error_bs
     - 0.030592
     -
     -
   * - ss_cold
     - response
     - error_ap
     - 0.035679
     -
     -
   * - ss_cold
     - response
     - max_error
     - 0.03665
     - <= 0.05
     - met
   * - ss_cold
     - response
     - f0
     - 1007.9
     -
     -
   * - ss_cold
     - response
     - q
     - 0.99789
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
     - -0.72116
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
     - -0.93969
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 0.78646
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
     - -0.72116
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
     - 1007.9
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99786
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 0.83058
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
     - -0.72116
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
     - 1008.3
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99612
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 0.82109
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
     - -0.72116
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
     - 1008.2
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99616
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.14684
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
     - -0.72116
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
     - 0.99826
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.15531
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
     - -0.72116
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
     - 1001.6
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 0.9978
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.14171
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
     - -0.72116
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
     - 1001.4
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99794
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.89145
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
     - -0.72116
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
     - 991.09
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 0.99957
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.89977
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
     - -0.72116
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
     - 991
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 0.99958
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.91686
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
     - -0.72116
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
     - 990.83
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 0.99975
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
     - -0.0060713
     -
     -
   * - ff_hot_low
     - ddcc
     - copy_vsd_ut
     - 7.6375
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
     - 0.96808
     -
     -
   * - ff_hot_low
     - ddcc
     - z_phase_deg
     - -0.049465
     -
     -
   * - ff_hot_low
     - ddcc
     - integrator_phase_deg
     - -0.17943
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
     - 65.948
     -
     -
   * - ff_hot_low
     - ddcc
     - pm_role3_deg
     - 66.851
     -
     -
   * - ff_hot_low
     - ddcc
     - loop_gain1_db
     - 55.055
     -
     -
   * - ff_hot_low
     - ddcc
     - bandwidth1_khz
     - 43.738
     -
     -
   * - ff_hot_low
     - ddcc
     - bandwidth3_khz
     - 112.98
     -
     -
   * - ff_hot_low
     - ddcc
     - z_rout_min_gohm
     - 1.3339
     -
     -
   * - ff_hot_low
     - ddcc
     - z_noise_fa
     - 243.99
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
     - z_lowpass
     - rg_code0_mohm
     - 1.595
     -
     -
   * - ff_hot_low
     - z_lowpass
     - rg_code13_mohm
     - 2.0006
     -
     -
   * - ff_hot_low
     - z_lowpass
     - rg_code31_mohm
     - 2.5704
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_code0_us
     - 3.3375
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_code13_us
     - 5.5168
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_code31_us
     - 9.8076
     -
     -
   * - ff_hot_low
     - z_lowpass
     - tau_ratio_31_0
     - 2.9386
     -
     -
   * - ff_hot_low
     - q
     - q
     - 1.0036
     - 0.9 to 1.1
     - met
   * - ff_hot_low
     - q
     - peak_gain
     - 1.0015
     -
     -
   * - ff_hot_low
     - q
     - f0
     - 985.51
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
     - 60.353
     -
     -
   * - ff_hot_low
     - stability
     - pm2
     - 59.183
     -
     -
   * - ff_hot_low
     - stability
     - pm3
     - 66.837
     -
     -
   * - ff_hot_low
     - stability
     - pm4
     - 72.775
     -
     -
   * - ff_hot_low
     - stability
     - pm_trimmed
     - 64.128
     -
     -
   * - ff_hot_low
     - stability
     - pm_code0
     - 59.183
     -
     -
   * - ff_hot_low
     - stability
     - pm_code31
     - 66.837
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
     - 59.183
     - >= 55 deg
     - met
   * - ff_hot_low
     - response
     - error_lp
     - 0.018545
     -
     -
   * - ff_hot_low
     - response
     - error_bp
     - 0.017763
     -
     -
   * - ff_hot_low
     - response
     - error_hp
     - 0.038198
     -
     -
   * - ff_hot_low
     - response
     - error_bs
     - 0.031095
     -
     -
   * - ff_hot_low
     - response
     - error_ap
     - 0.034122
     -
     -
   * - ff_hot_low
     - response
     - max_error
     - 0.038198
     - <= 0.05
     - met
   * - ff_hot_low
     - response
     - f0
     - 985.51
     -
     -
   * - ff_hot_low
     - response
     - q
     - 1.0036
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
     - -0.87166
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
     - -0.9553
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 0.61328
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
     - -0.87166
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
     - 1006.1
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99745
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 0.62428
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
     - -0.87166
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
     - 1006.2
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99738
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 0.63158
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
     - -0.87166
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
     - 1006.3
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99735
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - -0.05617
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
     - -0.87166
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
     - 999.44
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.08)
     - 0.99874
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - -0.048726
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
     - -0.87166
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
     - 999.51
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99865
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - -0.044425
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
     - -0.87166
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
     - 999.56
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99859
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -1.449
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
     - -0.87166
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
     - 985.51
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0036
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -1.4476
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
     - -0.87166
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
     - 985.52
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0034
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -1.4465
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
     - -0.87166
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
     - 985.53
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0032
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
     - 0.57896
     -
     -
   * - ss_bcs_cold
     - ddcc
     - copy_error_na
     - -0.0020775
     -
     -
   * - ss_bcs_cold
     - ddcc
     - copy_vsd_ut
     - 9.1276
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
     - 0.96732
     -
     -
   * - ss_bcs_cold
     - ddcc
     - z_phase_deg
     - -0.10861
     -
     -
   * - ss_bcs_cold
     - ddcc
     - integrator_phase_deg
     - 0.022814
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
     - 66.492
     -
     -
   * - ss_bcs_cold
     - ddcc
     - pm_role3_deg
     - 63.322
     -
     -
   * - ss_bcs_cold
     - ddcc
     - loop_gain1_db
     - 60.439
     -
     -
   * - ss_bcs_cold
     - ddcc
     - bandwidth1_khz
     - 56.702
     -
     -
   * - ss_bcs_cold
     - ddcc
     - bandwidth3_khz
     - 149.01
     -
     -
   * - ss_bcs_cold
     - ddcc
     - z_rout_min_gohm
     - 1.5942
     -
     -
   * - ss_bcs_cold
     - ddcc
     - z_noise_fa
     - 225.79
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
     - z_lowpass
     - rg_code0_mohm
     - 1.4368
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - rg_code13_mohm
     - 1.7794
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - rg_code31_mohm
     - 2.2717
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_code0_us
     - 2.5744
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_code13_us
     - 4.4254
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_code31_us
     - 7.933
     -
     -
   * - ss_bcs_cold
     - z_lowpass
     - tau_ratio_31_0
     - 3.0815
     -
     -
   * - ss_bcs_cold
     - q
     - q
     - 0.99737
     - 0.9 to 1.1
     - met
   * - ss_bcs_cold
     - q
     - peak_gain
     - 0.99465
     -
     -
   * - ss_bcs_cold
     - q
     - f0
     - 1015.8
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
     - 61.112
     -
     -
   * - ss_bcs_cold
     - stability
     - pm2
     - 60.097
     -
     -
   * - ss_bcs_cold
     - stability
     - pm3
     - 66.546
     -
     -
   * - ss_bcs_cold
     - stability
     - pm4
     - 73.438
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_trimmed
     - 66.546
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_code0
     - 60.097
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_code31
     - 66.546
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
     - 60.097
     - >= 55 deg
     - met
   * - ss_bcs_cold
     - response
     - error_lp
     - 0.013396
     -
     -
   * - ss_bcs_cold
     - response
     - error_bp
     - 0.016668
     -
     -
   * - ss_bcs_cold
     - response
     - error_hp
     - 0.030387
     -
     -
   * - ss_bcs_cold
     - response
     - error_bs
     - 0.025092
     -
     -
   * - ss_bcs_cold
     - response
     - error_ap
     - 0.036544
     -
     -
   * - ss_bcs_cold
     - response
     - max_error
     - 0.036544
     - <= 0.05
     - met
   * - ss_bcs_cold
     - response
     - f0
     - 1015.8
     -
     -
   * - ss_bcs_cold
     - response
     - q
     - 0.99738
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
     - 22.136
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
     - -0.87821
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.5762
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
     - 22.136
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
     - 1015.8
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99737
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.5659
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
     - 22.136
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
     - 1015.7
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99694
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.5355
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
     - 22.136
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
     - 1015.4
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99726
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.89045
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
     - 22.136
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
     - 1008.9
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 0.99863
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.86692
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
     - 22.136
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
     - 1008.7
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99869
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.83854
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
     - 22.136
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
     - 1008.4
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99901
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.16749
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
     - 22.136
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
     - 998.33
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0003
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.19539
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
     - 22.136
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
     - 998.05
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0005
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.2232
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
     - 22.136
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
     - 997.77
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0008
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
     - 0.82157
     -
     -
   * - ss_bcs_hot
     - ddcc
     - copy_error_na
     - -0.015095
     -
     -
   * - ss_bcs_hot
     - ddcc
     - copy_vsd_ut
     - 6.7519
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
     - 0.78785
     -
     -
   * - ss_bcs_hot
     - ddcc
     - gm_flatness
     - 0.96619
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_phase_deg
     - -0.0076247
     -
     -
   * - ss_bcs_hot
     - ddcc
     - integrator_phase_deg
     - -0.056991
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
     - 65.199
     -
     -
   * - ss_bcs_hot
     - ddcc
     - pm_role3_deg
     - 61.392
     -
     -
   * - ss_bcs_hot
     - ddcc
     - loop_gain1_db
     - 61.625
     -
     -
   * - ss_bcs_hot
     - ddcc
     - bandwidth1_khz
     - 49.309
     -
     -
   * - ss_bcs_hot
     - ddcc
     - bandwidth3_khz
     - 151.33
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_rout_min_gohm
     - 1.3054
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_noise_fa
     - 257.29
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
     - z_lowpass
     - rg_code0_mohm
     - 1.4554
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - rg_code13_mohm
     - 1.8088
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - rg_code31_mohm
     - 2.3135
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_code0_us
     - 2.611
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_code13_us
     - 4.5003
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_code31_us
     - 8.081
     -
     -
   * - ss_bcs_hot
     - z_lowpass
     - tau_ratio_31_0
     - 3.095
     -
     -
   * - ss_bcs_hot
     - q
     - q
     - 1.0003
     - 0.9 to 1.1
     - met
   * - ss_bcs_hot
     - q
     - peak_gain
     - 0.99873
     -
     -
   * - ss_bcs_hot
     - q
     - f0
     - 998.33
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
     - 59.649
     -
     -
   * - ss_bcs_hot
     - stability
     - pm2
     - 58.317
     -
     -
   * - ss_bcs_hot
     - stability
     - pm3
     - 61.358
     -
     -
   * - ss_bcs_hot
     - stability
     - pm4
     - 69.541
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_trimmed
     - 61.358
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_code0
     - 58.317
     -
     -
   * - ss_bcs_hot
     - stability
     - pm_code31
     - 61.358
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
     - 58.317
     - >= 55 deg
     - met
   * - ss_bcs_hot
     - response
     - error_lp
     - 0.018287
     -
     -
   * - ss_bcs_hot
     - response
     - error_bp
     - 0.018765
     -
     -
   * - ss_bcs_hot
     - response
     - error_hp
     - 0.033672
     -
     -
   * - ss_bcs_hot
     - response
     - error_bs
     - 0.026387
     -
     -
   * - ss_bcs_hot
     - response
     - error_ap
     - 0.038961
     -
     -
   * - ss_bcs_hot
     - response
     - max_error
     - 0.038961
     - <= 0.05
     - met
   * - ss_bcs_hot
     - response
     - f0
     - 998.33
     -
     -
   * - ss_bcs_hot
     - response
     - q
     - 0.99996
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
     - 22.136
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
     - -1.0255
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.5762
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
     - 22.136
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
     - 1015.8
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99737
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.5659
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
     - 22.136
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
     - 1015.7
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99694
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.5355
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
     - 22.136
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
     - 1015.4
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99726
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.89045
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
     - 22.136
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
     - 1008.9
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.08)
     - 0.99863
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.86692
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
     - 22.136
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
     - 1008.7
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99869
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.83854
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
     - 22.136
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
     - 1008.4
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99901
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.16749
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
     - 22.136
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
     - 998.33
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0003
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.19539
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
     - 22.136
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
     - 998.05
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0005
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.2232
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
     - 22.136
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
     - 997.77
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0008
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
     - 1.5238
     -
     -
   * - ff_wcs_hot
     - ddcc
     - copy_error_na
     - 0.024265
     -
     -
   * - ff_wcs_hot
     - ddcc
     - copy_vsd_ut
     - 8.544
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
     - 1.1916
     -
     -
   * - ff_wcs_hot
     - ddcc
     - gm_flatness
     - 0.97368
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_phase_deg
     - -0.075269
     -
     -
   * - ff_wcs_hot
     - ddcc
     - integrator_phase_deg
     - -0.27202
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
     - 66.661
     -
     -
   * - ff_wcs_hot
     - ddcc
     - pm_role3_deg
     - 71.132
     -
     -
   * - ff_wcs_hot
     - ddcc
     - loop_gain1_db
     - 52.715
     -
     -
   * - ff_wcs_hot
     - ddcc
     - bandwidth1_khz
     - 39.407
     -
     -
   * - ff_wcs_hot
     - ddcc
     - bandwidth3_khz
     - 88.024
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_rout_min_gohm
     - 3.5859
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_noise_fa
     - 233.71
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
     - z_lowpass
     - rg_code0_mohm
     - 1.7444
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - rg_code13_mohm
     - 2.1965
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - rg_code31_mohm
     - 2.8273
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_code0_us
     - 3.86
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_code13_us
     - 6.507
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_code31_us
     - 11.701
     -
     -
   * - ff_wcs_hot
     - z_lowpass
     - tau_ratio_31_0
     - 3.0313
     -
     -
   * - ff_wcs_hot
     - q
     - q
     - 1.0072
     - 0.9 to 1.1
     - met
   * - ff_wcs_hot
     - q
     - peak_gain
     - 1.0053
     -
     -
   * - ff_wcs_hot
     - q
     - f0
     - 985.76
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
     - 60.941
     -
     -
   * - ff_wcs_hot
     - stability
     - pm2
     - 59.873
     -
     -
   * - ff_wcs_hot
     - stability
     - pm3
     - 71.148
     -
     -
   * - ff_wcs_hot
     - stability
     - pm4
     - 75.388
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_trimmed
     - 60.589
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_code0
     - 59.873
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_code31
     - 69.541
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
     - 59.873
     - >= 55 deg
     - met
   * - ff_wcs_hot
     - response
     - error_lp
     - 0.022167
     -
     -
   * - ff_wcs_hot
     - response
     - error_bp
     - 0.020348
     -
     -
   * - ff_wcs_hot
     - response
     - error_hp
     - 0.045182
     -
     -
   * - ff_wcs_hot
     - response
     - error_bs
     - 0.036698
     -
     -
   * - ff_wcs_hot
     - response
     - error_ap
     - 0.039245
     -
     -
   * - ff_wcs_hot
     - response
     - max_error
     - 0.045182
     - <= 0.05
     - met
   * - ff_wcs_hot
     - response
     - f0
     - 985.75
     -
     -
   * - ff_wcs_hot
     - response
     - q
     - 1.0072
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
     - -21.867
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
     - -1.0388
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.1258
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
     - -21.867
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
     - 1011.3
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99889
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.1382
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
     - -21.867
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
     - 1011.4
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99872
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.1392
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
     - -21.867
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
     - 1011.4
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99864
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.40936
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
     - -21.867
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
     - 1004.1
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.08)
     - 1.0001
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.41177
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
     - -21.867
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
     - 1004.1
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99997
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.40421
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
     - -21.867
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
     - 1004
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99985
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -1.3932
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
     - -21.867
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
     - 986.07
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0076
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -1.4044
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
     - -21.867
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
     - 985.96
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0074
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -1.4244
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
     - -21.867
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
     - 985.76
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0072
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
     - 0.44858
     -
     -
   * - ff_wcs_cold
     - ddcc
     - copy_error_na
     - 0.011103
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
     - 0.98202
     -
     -
   * - ff_wcs_cold
     - ddcc
     - z_phase_deg
     - -0.062703
     -
     -
   * - ff_wcs_cold
     - ddcc
     - integrator_phase_deg
     - -0.034292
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
     - 67.2
     -
     -
   * - ff_wcs_cold
     - ddcc
     - pm_role3_deg
     - 75.044
     -
     -
   * - ff_wcs_cold
     - ddcc
     - loop_gain1_db
     - 65.842
     -
     -
   * - ff_wcs_cold
     - ddcc
     - bandwidth1_khz
     - 44.264
     -
     -
   * - ff_wcs_cold
     - ddcc
     - bandwidth3_khz
     - 88.099
     -
     -
   * - ff_wcs_cold
     - ddcc
     - z_rout_min_gohm
     - 5.6897
     -
     -
   * - ff_wcs_cold
     - ddcc
     - z_noise_fa
     - 204.25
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
     - z_lowpass
     - rg_code0_mohm
     - 1.7126
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - rg_code13_mohm
     - 2.1567
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - rg_code31_mohm
     - 2.7763
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_code0_us
     - 3.5102
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_code13_us
     - 6.2653
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_code31_us
     - 11.489
     -
     -
   * - ff_wcs_cold
     - z_lowpass
     - tau_ratio_31_0
     - 3.273
     -
     -
   * - ff_wcs_cold
     - q
     - q
     - 0.99864
     - 0.9 to 1.1
     - met
   * - ff_wcs_cold
     - q
     - peak_gain
     - 0.99682
     -
     -
   * - ff_wcs_cold
     - q
     - f0
     - 1011.4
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
     - 61.159
     -
     -
   * - ff_wcs_cold
     - stability
     - pm2
     - 60.281
     -
     -
   * - ff_wcs_cold
     - stability
     - pm3
     - 75.07
     -
     -
   * - ff_wcs_cold
     - stability
     - pm4
     - 78.192
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_trimmed
     - 61.108
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_code0
     - 60.281
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_code31
     - 70.044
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
     - 60.281
     - >= 55 deg
     - met
   * - ff_wcs_cold
     - response
     - error_lp
     - 0.014022
     -
     -
   * - ff_wcs_cold
     - response
     - error_bp
     - 0.016063
     -
     -
   * - ff_wcs_cold
     - response
     - error_hp
     - 0.041813
     -
     -
   * - ff_wcs_cold
     - response
     - error_bs
     - 0.035862
     -
     -
   * - ff_wcs_cold
     - response
     - error_ap
     - 0.038919
     -
     -
   * - ff_wcs_cold
     - response
     - max_error
     - 0.041813
     - <= 0.05
     - met
   * - ff_wcs_cold
     - response
     - f0
     - 1011.4
     -
     -
   * - ff_wcs_cold
     - response
     - q
     - 0.99867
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
     - -21.867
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
     - -0.83159
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.1258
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
     - -21.867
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
     - 1011.3
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99889
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.1382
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
     - -21.867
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
     - 1011.4
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99872
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.1392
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
     - -21.867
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
     - 1011.4
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99864
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.40936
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
     - -21.867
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
     - 1004.1
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 1.0001
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.41177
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
     - -21.867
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
     - 1004.1
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99997
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.40421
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
     - -21.867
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
     - 1004
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99985
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -1.3932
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
     - -21.867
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
     - 986.07
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0076
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -1.4044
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
     - -21.867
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
     - 985.96
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0074
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -1.4244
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
     - -21.867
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
     - 985.76
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0072
     -
     -

Failed runs
-----------

Every run finished and printed its figures.
