.. written by doc/draws.py; do not edit

Sampled rows on 5 mismatch draws
================================

Made by ``make draws RECORD_CORES=8`` on the circuit of commit 8c2f05c, before the margin work (Q1 on one unit, OTA-P's load undegenerated). Each sampled row of the sign-off configuration runs on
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
     - 79.92
     - 78.95
     - 80.58
     - 80.81
     - 81.49
     - 5 of 5
   * - startup_dip
     - slow ramp=10u temp=125
     - at least 50
     - %
     - 97.03
     - 96.99
     - 97.12
     - 96.99
     - 97.11
     - 5 of 5
   * - startup_dip
     - slow ramp=1m temp=-40
     - at least 50
     - %
     - 95.34
     - 95.22
     - 95.7
     - 95.45
     - 95.49
     - 5 of 5
   * - startup_dip
     - slow ramp=1m temp=125
     - at least 50
     - %
     - 97.56
     - 97.52
     - 97.65
     - 97.54
     - 97.56
     - 5 of 5
   * - vos_p_sigma
     - slow, sigma
     - at most 0.65
     - mV
     - 0.4063
     - 0.4982
     - 0.4597
     - 0.4348
     - 0.4574
     - 5 of 5
   * - temp_error_samples
     - slow vdd=1.62
     - at most 2
     - C
     - 2.149 *
     - 2.351 *
     - 1.762
     - 1.892
     - 1.786
     - 3 of 5
   * - temp_error_samples
     - tt vdd=1.62
     - at most 2
     - C
     - 2.049 *
     - 2.232 *
     - 1.689
     - 1.857
     - 1.686
     - 3 of 5
   * - temp_error_sigma
     - slow vdd=1.62, sigma
     - at most 0.35
     - C
     - 0.3402
     - 0.3919 *
     - 0.254
     - 0.4376 *
     - 0.3465
     - 3 of 5
   * - temp_error_sigma
     - tt vdd=1.62, sigma
     - at most 0.35
     - C
     - 0.3059
     - 0.3493
     - 0.2216
     - 0.3995 *
     - 0.3095
     - 4 of 5
   * - temp_error_fixed_samples
     - slow vdd=1.62
     - at most 1
     - C
     - 0.9382
     - 1.14 *
     - 0.5514
     - 0.9225
     - 0.9814
     - 4 of 5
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
     - 0.00603
     - 0.009087
     - 0.004819
     - 0.008373
     - 0.006569
     - 5 of 5
   * - startup_settle
     - slow ramp=10u temp=-40
     - at most 1
     - %
     - 0.1474
     - 0.2212
     - 0.1106
     - 0.09341
     - 0.1044
     - 5 of 5
   * - startup_settle
     - slow ramp=10u temp=125
     - at most 1
     - %
     - 0.06266
     - 0.06059
     - 0.06237
     - 0.05698
     - 0.06236
     - 5 of 5
   * - startup_settle
     - slow ramp=1m temp=-40
     - at most 1
     - %
     - 4.032e-08
     - 4.414e-08
     - 3.441e-08
     - 4.08e-08
     - 3.548e-08
     - 5 of 5
   * - startup_settle
     - slow ramp=1m temp=125
     - at most 1
     - %
     - 2.242e-06
     - 2.2e-06
     - 2.078e-06
     - 2.188e-06
     - 2.047e-06
     - 5 of 5
   * - startup_path
     - slow ramp=10u temp=-40
     - at most 10
     - nA
     - 0.4218
     - 0.42
     - 0.4347
     - 0.4176
     - 0.4414
     - 5 of 5
   * - startup_path
     - slow ramp=10u temp=125
     - at most 10
     - nA
     - 3.367
     - 3.355
     - 3.391
     - 3.34
     - 3.34
     - 5 of 5
   * - startup_path
     - slow ramp=1m temp=-40
     - at most 10
     - nA
     - 0.1604
     - 0.1593
     - 0.1597
     - 0.1604
     - 0.1597
     - 5 of 5
   * - startup_path
     - slow ramp=1m temp=125
     - at most 10
     - nA
     - 2.033
     - 2.043
     - 2.087
     - 2.027
     - 2.037
     - 5 of 5
   * - startup_live
     - slow ramp=10u temp=-40
     - 3.75 to 6.25
     - uA
     - 4.364
     - 4.354
     - 4.371
     - 4.345
     - 4.348
     - 5 of 5
   * - startup_live
     - slow ramp=10u temp=125
     - 3.75 to 6.25
     - uA
     - 4.411
     - 4.387
     - 4.394
     - 4.386
     - 4.383
     - 5 of 5
   * - startup_live
     - slow ramp=1m temp=-40
     - 3.75 to 6.25
     - uA
     - 4.364
     - 4.354
     - 4.371
     - 4.345
     - 4.348
     - 5 of 5
   * - startup_live
     - slow ramp=1m temp=125
     - 3.75 to 6.25
     - uA
     - 4.411
     - 4.387
     - 4.394
     - 4.386
     - 4.383
     - 5 of 5

5 of 34 rows and conditions miss on at least one draw.
