.. written by doc/draws.py; do not edit

Sampled rows on 5 mismatch draws
================================

Made by ``make draws`` on the circuit of commit 0e7d13f, run on a copy whose netlists differ from it in comments only (the por rows from the same run on commit 8c2f05c, since pg_por and its bench are unchanged). Each sampled row of the sign-off configuration runs on
the draw that CI runs (ci) and on the draws of ``signoff sim --seed`` 2, 3, 4, 5. A cell gives the worst
of the 30 samples, or the row's statistic over them, and is starred where it misses the row's limit.
A dash means that the draw did not run the row.

.. list-table::
   :header-rows: 1

   * - row
     - conditions
     - limit
     - unit
     - ci
     - 2
     - 3
     - 4
     - 5
     - draws met
   * - por_trip
     - fast temp=-40
     - 1.3 to 1.5
     - V
     - 1.377
     - 1.428
     - 1.372
     - 1.441
     - 1.369
     - 5 of 5
   * - por_trip
     - fast temp=125
     - 1.3 to 1.5
     - V
     - 1.429
     - 1.429
     - 1.367
     - 1.446
     - 1.371
     - 5 of 5
   * - por_trip
     - slow temp=-40
     - 1.3 to 1.5
     - V
     - 1.427
     - 1.426
     - 1.373
     - 1.443
     - 1.372
     - 5 of 5
   * - por_trip
     - slow temp=125
     - 1.3 to 1.5
     - V
     - 1.429
     - 1.426
     - 1.366
     - 1.445
     - 1.371
     - 5 of 5
   * - por_trip
     - tt temp=-40
     - 1.3 to 1.5
     - V
     - 1.424
     - 1.427
     - 1.372
     - 1.442
     - 1.37
     - 5 of 5
   * - por_trip
     - tt temp=125
     - 1.3 to 1.5
     - V
     - 1.428
     - 1.427
     - 1.366
     - 1.445
     - 1.371
     - 5 of 5
   * - por_pulse
     - tt temp=-40
     - 2.3 to 4.7
     - us
     - 3.154
     - 3.173
     - 3.124
     - 3.147
     - 3.159
     - 5 of 5
   * - por_pulse
     - tt temp=125
     - 2.3 to 4.7
     - us
     - 3.383
     - 3.403
     - 3.345
     - 3.368
     - 3.381
     - 5 of 5
   * - por_rst_pulse
     - tt temp=-40
     - 2.3 to 4.7
     - us
     - 3.138
     - 3.115
     - 3.141
     - 3.111
     - 3.141
     - 5 of 5
   * - por_rst_pulse
     - tt temp=125
     - 2.3 to 4.7
     - us
     - 3.365
     - 3.335
     - 3.397
     - 3.349
     - 3.367
     - 5 of 5
   * - startup_dip
     - slow ramp=10u temp=-40
     - at least 50
     - %
     - 77.59
     - 76.49
     - 77.96
     - 77.48
     - 75.42
     - 5 of 5
   * - startup_dip
     - slow ramp=10u temp=125
     - at least 50
     - %
     - 95.65
     - 95.47
     - 95.53
     - 95.63
     - 95.52
     - 5 of 5
   * - startup_dip
     - slow ramp=1m temp=-40
     - at least 50
     - %
     - 92.97
     - 92.29
     - 93.06
     - 92.75
     - 93.17
     - 5 of 5
   * - startup_dip
     - slow ramp=1m temp=125
     - at least 50
     - %
     - 96.38
     - 96.21
     - 96.39
     - 96.35
     - 96.42
     - 5 of 5
   * - vos_p_sigma
     - slow, sigma
     - at most 0.65
     - mV
     - 0.2458
     - 0.2642
     - 0.2082
     - 0.2497
     - 0.2653
     - 5 of 5
   * - temp_error_samples
     - slow vdd=1.62
     - at most 2
     - C
     - 1.68
     - 1.705
     - 1.833
     - 1.634
     - 1.809
     - 5 of 5
   * - temp_error_samples
     - tt vdd=1.62
     - at most 2
     - C
     - 1.627
     - 1.663
     - 1.771
     - 1.589
     - 1.707
     - 5 of 5
   * - temp_error_sigma
     - slow vdd=1.62, sigma
     - at most 0.35
     - C
     - 0.2075
     - 0.2151
     - 0.2486
     - 0.1878
     - 0.2312
     - 5 of 5
   * - temp_error_sigma
     - tt vdd=1.62, sigma
     - at most 0.35
     - C
     - 0.1911
     - 0.1958
     - 0.2193
     - 0.169
     - 0.2026
     - 5 of 5
   * - temp_error_fixed_samples
     - slow vdd=1.62
     - at most 1
     - C
     - 0.4703
     - 0.5402
     - 0.6229
     - 0.4244
     - 0.599
     - 5 of 5
   * - pair_dveb_sigma
     - slow, sigma
     - at most 0.2
     - mV
     - 0.152
     - 0.1114
     - 0.1197
     - 0.109
     - 0.1063
     - 5 of 5
   * - iref_sigma
     - slow, sigma/mean
     - at most 0.03
     - 
     - 0.004936
     - 0.00415
     - 0.003997
     - 0.004731
     - 0.004275
     - 5 of 5
   * - startup_settle
     - slow ramp=10u temp=-40
     - at most 1
     - %
     - 0.1499
     - 0.1819
     - 0.1059
     - 0.1008
     - 0.1605
     - 5 of 5
   * - startup_settle
     - slow ramp=10u temp=125
     - at most 1
     - %
     - 0.04484
     - 0.0467
     - 0.04668
     - 0.04186
     - 0.04283
     - 5 of 5
   * - startup_settle
     - slow ramp=1m temp=-40
     - at most 1
     - %
     - 9.64e-08
     - 8.951e-08
     - 1.009e-07
     - 1.065e-07
     - 7.725e-08
     - 5 of 5
   * - startup_settle
     - slow ramp=1m temp=125
     - at most 1
     - %
     - 1.15e-06
     - 1.253e-06
     - 9.342e-07
     - 1.239e-06
     - 1.036e-06
     - 5 of 5
   * - startup_path
     - slow ramp=10u temp=-40
     - at most 10
     - nA
     - 0.45
     - 0.4221
     - 0.4196
     - 0.4292
     - 0.4478
     - 5 of 5
   * - startup_path
     - slow ramp=10u temp=125
     - at most 10
     - nA
     - 3.354
     - 3.355
     - 3.362
     - 3.324
     - 3.343
     - 5 of 5
   * - startup_path
     - slow ramp=1m temp=-40
     - at most 10
     - nA
     - 0.1599
     - 0.1599
     - 0.1595
     - 0.1596
     - 0.1594
     - 5 of 5
   * - startup_path
     - slow ramp=1m temp=125
     - at most 10
     - nA
     - 2.071
     - 2.026
     - 2.043
     - 2.035
     - 2.036
     - 5 of 5
   * - startup_live
     - slow ramp=10u temp=-40
     - 3.75 to 6.25
     - uA
     - 4.389
     - 4.365
     - 4.385
     - 4.372
     - 4.375
     - 5 of 5
   * - startup_live
     - slow ramp=10u temp=125
     - 3.75 to 6.25
     - uA
     - 4.405
     - 4.394
     - 4.411
     - 4.395
     - 4.405
     - 5 of 5
   * - startup_live
     - slow ramp=1m temp=-40
     - 3.75 to 6.25
     - uA
     - 4.389
     - 4.365
     - 4.385
     - 4.372
     - 4.375
     - 5 of 5
   * - startup_live
     - slow ramp=1m temp=125
     - 3.75 to 6.25
     - uA
     - 4.405
     - 4.394
     - 4.411
     - 4.395
     - 4.405
     - 5 of 5

0 of 34 rows and conditions miss on at least one draw.
