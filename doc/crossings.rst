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

Run of ``make crossings`` on 2026-12-25, on commit 018d2b5. It took 7.0 minutes.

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
     - -0.0022257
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
     - 0.97515
     -
     -
   * - ss_cold
     - ddcc
     - z_phase_deg
     - -0.15629
     -
     -
   * - ss_cold
     - ddcc
     - integrator_phase_deg
     - -0.073714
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
     - 67.459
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
     - 60.104
     -
     -
   * - ss_cold
     - ddcc
     - bandwidth1_khz
     - 50.11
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
     - 1.6957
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
     - 0.9905
     - 0.9 to 1.1
     - met
   * - ss_cold
     - q
     - peak_gain
     - 0.9859
     -
     -
   * - ss_cold
     - q
     - f0
     - 1015.9
     -
     -
   * - ss_cold
     - q
     - code
     - 12
     -
     -
   * - ss_cold
     - stability
     - pm1
     - 62.677
     -
     -
   * - ss_cold
     - stability
     - pm2
     - 61.606
     -
     -
   * - ss_cold
     - stability
     - pm3
     - 74.718
     -
     -
   * - ss_cold
     - stability
     - pm4
     - 78.946
     -
     -
   * - ss_cold
     - stability
     - pm_trimmed
     - 65.855
     -
     -
   * - ss_cold
     - stability
     - pm_code0
     - 61.606
     -
     -
   * - ss_cold
     - stability
     - pm_code31
     - 70.577
     -
     -
   * - ss_cold
     - stability
     - code
     - 12
     -
     -
   * - ss_cold
     - stability
     - pm_min_deg
     - 61.606
     - >= 55 deg
     - met
   * - ss_cold
     - response
     - error_lp
     - 0.0056756
     -
     -
   * - ss_cold
     - response
     - error_bp
     - 0.018558
     -
     -
   * - ss_cold
     - response
     - error_hp
     - 0.036242
     -
     -
   * - ss_cold
     - response
     - error_bs
     - 0.033731
     -
     -
   * - ss_cold
     - response
     - error_ap
     - 0.042131
     -
     -
   * - ss_cold
     - response
     - max_error
     - 0.042131
     - <= 0.05
     - met
   * - ss_cold
     - response
     - f0
     - 1015.9
     -
     -
   * - ss_cold
     - response
     - q
     - 0.99052
     -
     -
   * - ss_cold
     - response
     - code
     - 12
     -
     -
   * - ss_cold
     - response
     - phase_deg
     - -1.275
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
     - -0.6802
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.5944
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=-20 vdd=1.08)
     - 12
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=-20 vdd=1.08)
     - -1.275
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
     - 1015.9
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.9905
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.7045
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=-20 vdd=1.2)
     - 12
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=-20 vdd=1.2)
     - -1.275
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
     - 1017
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.98862
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.7087
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=-20 vdd=1.32)
     - 12
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=-20 vdd=1.32)
     - -1.275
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
     - 1017.1
     -
     -
   * - ss_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.98857
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.99579
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=27 vdd=1.08)
     - 12
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=27 vdd=1.08)
     - -1.275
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
     - 1010
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 0.9908
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 1.0325
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=27 vdd=1.2)
     - 12
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=27 vdd=1.2)
     - -1.275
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
     - 1010.3
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99023
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 1.027
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=27 vdd=1.32)
     - 12
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=27 vdd=1.32)
     - -1.275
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
     - 1010.3
     -
     -
   * - ss_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99032
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.038505
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=85 vdd=1.08)
     - 12
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=85 vdd=1.08)
     - -1.275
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
     - 999.61
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 0.99201
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.034415
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=85 vdd=1.2)
     - 12
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=85 vdd=1.2)
     - -1.275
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
     - 999.66
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 0.99196
     -
     -
   * - ss_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.047048
     - -3 to 3 %
     - met
   * - ss_cold
     - trim
     - code (temp=85 vdd=1.32)
     - 12
     -
     -
   * - ss_cold
     - trim
     - phase_deg (temp=85 vdd=1.32)
     - -1.275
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
     - 999.53
     -
     -
   * - ss_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 0.9921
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
     - -0.0060746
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
     - 0.98181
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
     - -0.061584
     -
     -
   * - ff_hot_low
     - ddcc
     - integrator_phase_deg
     - -0.18877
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
     - 66.149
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
     - 55.055
     -
     -
   * - ff_hot_low
     - ddcc
     - bandwidth1_khz
     - 43.809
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
     - 1.3308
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
     - 0.9986
     - 0.9 to 1.1
     - met
   * - ff_hot_low
     - q
     - peak_gain
     - 0.99355
     -
     -
   * - ff_hot_low
     - q
     - f0
     - 993.73
     -
     -
   * - ff_hot_low
     - q
     - code
     - 12
     -
     -
   * - ff_hot_low
     - stability
     - pm1
     - 60.461
     -
     -
   * - ff_hot_low
     - stability
     - pm2
     - 59.173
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
     - 74.546
     -
     -
   * - ff_hot_low
     - stability
     - pm_trimmed
     - 63.544
     -
     -
   * - ff_hot_low
     - stability
     - pm_code0
     - 59.173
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
     - 12
     -
     -
   * - ff_hot_low
     - stability
     - pm_min_deg
     - 59.173
     - >= 55 deg
     - met
   * - ff_hot_low
     - response
     - error_lp
     - 0.010176
     -
     -
   * - ff_hot_low
     - response
     - error_bp
     - 0.014324
     -
     -
   * - ff_hot_low
     - response
     - error_hp
     - 0.037369
     -
     -
   * - ff_hot_low
     - response
     - error_bs
     - 0.033524
     -
     -
   * - ff_hot_low
     - response
     - error_ap
     - 0.035377
     -
     -
   * - ff_hot_low
     - response
     - max_error
     - 0.037369
     - <= 0.05
     - met
   * - ff_hot_low
     - response
     - f0
     - 993.74
     -
     -
   * - ff_hot_low
     - response
     - q
     - 0.99861
     -
     -
   * - ff_hot_low
     - response
     - code
     - 12
     -
     -
   * - ff_hot_low
     - response
     - phase_deg
     - -1.4209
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
     - -0.69996
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 1.5014
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=-20 vdd=1.08)
     - 12
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=-20 vdd=1.08)
     - -1.4209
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
     - 1015
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99004
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 1.5127
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=-20 vdd=1.2)
     - 12
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=-20 vdd=1.2)
     - -1.4209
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
     - 1015.1
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.98995
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 1.5173
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=-20 vdd=1.32)
     - 12
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=-20 vdd=1.32)
     - -1.4209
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
     - 1015.2
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.98993
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.80943
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=27 vdd=1.08)
     - 12
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=27 vdd=1.08)
     - -1.4209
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
     - 1008.1
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.08)
     - 0.99122
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.81423
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=27 vdd=1.2)
     - 12
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=27 vdd=1.2)
     - -1.4209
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
     - 1008.1
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99114
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.81363
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=27 vdd=1.32)
     - 12
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=27 vdd=1.32)
     - -1.4209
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
     - 1008.1
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=27 vdd=1.32)
     - 0.9911
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.62718
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=85 vdd=1.08)
     - 12
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=85 vdd=1.08)
     - -1.4209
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
     - 993.73
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.08)
     - 0.9986
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.6312
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=85 vdd=1.2)
     - 12
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=85 vdd=1.2)
     - -1.4209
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
     - 993.69
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.2)
     - 0.99848
     -
     -
   * - ff_hot_low
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -0.63837
     - -3 to 3 %
     - met
   * - ff_hot_low
     - trim
     - code (temp=85 vdd=1.32)
     - 12
     -
     -
   * - ff_hot_low
     - trim
     - phase_deg (temp=85 vdd=1.32)
     - -1.4209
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
     - 993.62
     -
     -
   * - ff_hot_low
     - trim
     - q (temp=85 vdd=1.32)
     - 0.99837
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
     - 0.57891
     -
     -
   * - ss_bcs_cold
     - ddcc
     - copy_error_na
     - -0.0020834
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
     - 0.54885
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
     - -0.11922
     -
     -
   * - ss_bcs_cold
     - ddcc
     - integrator_phase_deg
     - 0.014401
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
     - 66.714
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
     - 60.44
     -
     -
   * - ss_bcs_cold
     - ddcc
     - bandwidth1_khz
     - 56.801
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
     - 1.5945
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
     - 0.98834
     - 0.9 to 1.1
     - met
   * - ss_bcs_cold
     - q
     - peak_gain
     - 0.98305
     -
     -
   * - ss_bcs_cold
     - q
     - f0
     - 1007.6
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
     - 61.706
     -
     -
   * - ss_bcs_cold
     - stability
     - pm2
     - 60.535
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
     - 75.999
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_trimmed
     - 68.916
     -
     -
   * - ss_bcs_cold
     - stability
     - pm_code0
     - 60.535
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
     - 60.535
     - >= 55 deg
     - met
   * - ss_bcs_cold
     - response
     - error_lp
     - 0.0036935
     -
     -
   * - ss_bcs_cold
     - response
     - error_bp
     - 0.019604
     -
     -
   * - ss_bcs_cold
     - response
     - error_hp
     - 0.029633
     -
     -
   * - ss_bcs_cold
     - response
     - error_bs
     - 0.028838
     -
     -
   * - ss_bcs_cold
     - response
     - error_ap
     - 0.045406
     -
     -
   * - ss_bcs_cold
     - response
     - max_error
     - 0.045406
     - <= 0.05
     - met
   * - ss_bcs_cold
     - response
     - f0
     - 1007.6
     -
     -
   * - ss_bcs_cold
     - response
     - q
     - 0.98838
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
     - 21.41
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
     - -0.56234
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 0.75634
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
     - 21.41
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
     - 1007.6
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.98834
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 0.7458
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
     - 21.41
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
     - 1007.5
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.98793
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 0.71537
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
     - 21.41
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
     - 1007.2
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.98825
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.076805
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
     - 21.41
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
     - 1000.8
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 0.98963
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.053266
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
     - 21.41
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
     - 1000.5
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 0.98971
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.024951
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
     - 21.41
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
     - 1000.2
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99005
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.97116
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
     - 21.41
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
     - 990.29
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 0.99115
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.99901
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
     - 21.41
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
     - 990.01
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 0.99142
     -
     -
   * - ss_bcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -1.0268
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
     - 21.41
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
     - 989.73
     -
     -
   * - ss_bcs_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 0.99173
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
     - 0.82159
     -
     -
   * - ss_bcs_hot
     - ddcc
     - copy_error_na
     - -0.015087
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
     - 0.78782
     -
     -
   * - ss_bcs_hot
     - ddcc
     - gm_flatness
     - 0.9662
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_phase_deg
     - -0.018514
     -
     -
   * - ss_bcs_hot
     - ddcc
     - integrator_phase_deg
     - -0.065256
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
     - 65.412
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
     - 61.626
     -
     -
   * - ss_bcs_hot
     - ddcc
     - bandwidth1_khz
     - 49.396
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
     - 1.3047
     -
     -
   * - ss_bcs_hot
     - ddcc
     - z_noise_fa
     - 257.28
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
     - 0.99115
     - 0.9 to 1.1
     - met
   * - ss_bcs_hot
     - q
     - peak_gain
     - 0.98707
     -
     -
   * - ss_bcs_hot
     - q
     - f0
     - 990.29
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
     - 59.412
     -
     -
   * - ss_bcs_hot
     - stability
     - pm2
     - 57.976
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
     - 70.924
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
     - 57.976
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
     - 57.976
     - >= 55 deg
     - met
   * - ss_bcs_hot
     - response
     - error_lp
     - 0.0069205
     -
     -
   * - ss_bcs_hot
     - response
     - error_bp
     - 0.01808
     -
     -
   * - ss_bcs_hot
     - response
     - error_hp
     - 0.032333
     -
     -
   * - ss_bcs_hot
     - response
     - error_bs
     - 0.029356
     -
     -
   * - ss_bcs_hot
     - response
     - error_ap
     - 0.04236
     -
     -
   * - ss_bcs_hot
     - response
     - max_error
     - 0.04236
     - <= 0.05
     - met
   * - ss_bcs_hot
     - response
     - f0
     - 990.29
     -
     -
   * - ss_bcs_hot
     - response
     - q
     - 0.99117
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
     - 21.41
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
     - -0.71032
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 0.75634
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
     - 21.41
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
     - 1007.6
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.98834
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 0.7458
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
     - 21.41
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
     - 1007.5
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.98793
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 0.71537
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
     - 21.41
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
     - 1007.2
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.98825
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - 0.076805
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
     - 21.41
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
     - 1000.8
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.08)
     - 0.98963
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - 0.053266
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
     - 21.41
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
     - 1000.5
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.2)
     - 0.98971
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - 0.024951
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
     - 21.41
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
     - 1000.2
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99005
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -0.97116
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
     - 21.41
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
     - 990.29
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.08)
     - 0.99115
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -0.99901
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
     - 21.41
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
     - 990.01
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.2)
     - 0.99142
     -
     -
   * - ss_bcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -1.0268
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
     - 21.41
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
     - 989.73
     -
     -
   * - ss_bcs_hot
     - trim
     - q (temp=85 vdd=1.32)
     - 0.99173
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
     - 0.024253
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
     - 0.97369
     -
     -
   * - ff_wcs_hot
     - ddcc
     - z_phase_deg
     - -0.088581
     -
     -
   * - ff_wcs_hot
     - ddcc
     - integrator_phase_deg
     - -0.2824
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
     - 66.853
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
     - 52.715
     -
     -
   * - ff_wcs_hot
     - ddcc
     - bandwidth1_khz
     - 39.465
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
     - 3.6079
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
     - 1.0007
     - 0.9 to 1.1
     - met
   * - ff_wcs_hot
     - q
     - peak_gain
     - 0.99671
     -
     -
   * - ff_wcs_hot
     - q
     - f0
     - 979.32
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
     - 61.288
     -
     -
   * - ff_wcs_hot
     - stability
     - pm2
     - 60.091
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
     - 77.422
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_trimmed
     - 60.754
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_code0
     - 60.091
     -
     -
   * - ff_wcs_hot
     - stability
     - pm_code31
     - 69.718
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
     - 60.091
     - >= 55 deg
     - met
   * - ff_wcs_hot
     - response
     - error_lp
     - 0.01344
     -
     -
   * - ff_wcs_hot
     - response
     - error_bp
     - 0.015347
     -
     -
   * - ff_wcs_hot
     - response
     - error_hp
     - 0.044627
     -
     -
   * - ff_wcs_hot
     - response
     - error_bs
     - 0.039138
     -
     -
   * - ff_wcs_hot
     - response
     - error_ap
     - 0.040472
     -
     -
   * - ff_wcs_hot
     - response
     - max_error
     - 0.044627
     - <= 0.05
     - met
   * - ff_wcs_hot
     - response
     - f0
     - 979.31
     -
     -
   * - ff_wcs_hot
     - response
     - q
     - 1.0003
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
     - -22.095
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
     - -0.79118
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 0.46072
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
     - -22.095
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
     - 1004.6
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99208
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 0.47216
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
     - -22.095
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
     - 1004.7
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99193
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 0.47202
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
     - -22.095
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
     - 1004.7
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99188
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - -0.25015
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
     - -22.095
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
     - 997.5
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.08)
     - 0.9934
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - -0.2491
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
     - -22.095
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
     - 997.51
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99327
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - -0.25818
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
     - -22.095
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
     - 997.42
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99319
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -2.0337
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
     - -22.095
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
     - 979.66
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0009
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -2.0463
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
     - -22.095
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
     - 979.54
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0008
     -
     -
   * - ff_wcs_hot
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -2.068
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
     - -22.095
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
     - 979.32
     -
     -
   * - ff_wcs_hot
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0007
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
     - 0.44857
     -
     -
   * - ff_wcs_cold
     - ddcc
     - copy_error_na
     - 0.011113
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
     - 0.2964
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
     - -0.075798
     -
     -
   * - ff_wcs_cold
     - ddcc
     - integrator_phase_deg
     - -0.044919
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
     - 67.402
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
     - 65.846
     -
     -
   * - ff_wcs_cold
     - ddcc
     - bandwidth1_khz
     - 44.327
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
     - 5.7465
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
     - 0.99188
     - 0.9 to 1.1
     - met
   * - ff_wcs_cold
     - q
     - peak_gain
     - 0.98787
     -
     -
   * - ff_wcs_cold
     - q
     - f0
     - 1004.7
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
     - 62.239
     -
     -
   * - ff_wcs_cold
     - stability
     - pm2
     - 61.184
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
     - 81.227
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_trimmed
     - 61.964
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_code0
     - 61.184
     -
     -
   * - ff_wcs_cold
     - stability
     - pm_code31
     - 71.036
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
     - 61.184
     - >= 55 deg
     - met
   * - ff_wcs_cold
     - response
     - error_lp
     - 0.0053053
     -
     -
   * - ff_wcs_cold
     - response
     - error_bp
     - 0.016129
     -
     -
   * - ff_wcs_cold
     - response
     - error_hp
     - 0.041529
     -
     -
   * - ff_wcs_cold
     - response
     - error_bs
     - 0.038901
     -
     -
   * - ff_wcs_cold
     - response
     - error_ap
     - 0.042437
     -
     -
   * - ff_wcs_cold
     - response
     - max_error
     - 0.042437
     - <= 0.05
     - met
   * - ff_wcs_cold
     - response
     - f0
     - 1004.7
     -
     -
   * - ff_wcs_cold
     - response
     - q
     - 0.99179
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
     - -22.095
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
     - -0.58207
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.08)
     - 0.46072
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
     - -22.095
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
     - 1004.6
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.08)
     - 0.99208
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.2)
     - 0.47216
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
     - -22.095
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
     - 1004.7
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.2)
     - 0.99193
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=-20 vdd=1.32)
     - 0.47202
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
     - -22.095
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
     - 1004.7
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=-20 vdd=1.32)
     - 0.99188
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.08)
     - -0.25015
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
     - -22.095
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
     - 997.5
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.08)
     - 0.9934
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.2)
     - -0.2491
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
     - -22.095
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
     - 997.51
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.2)
     - 0.99327
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=27 vdd=1.32)
     - -0.25818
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
     - -22.095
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
     - 997.42
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=27 vdd=1.32)
     - 0.99319
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.08)
     - -2.0337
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
     - -22.095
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
     - 979.66
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.08)
     - 1.0009
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.2)
     - -2.0463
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
     - -22.095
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
     - 979.54
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.2)
     - 1.0008
     -
     -
   * - ff_wcs_cold
     - trim
     - f0_error_pct (temp=85 vdd=1.32)
     - -2.068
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
     - -22.095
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
     - 979.32
     -
     -
   * - ff_wcs_cold
     - trim
     - q (temp=85 vdd=1.32)
     - 1.0007
     -
     -

Failed runs
-----------

Every run finished and printed its figures.
