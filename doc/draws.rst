.. written by doc/draws.py; do not edit

Sampled rows on 5 mismatch draws
================================

Made by ``make draws DRAW_BENCHES='tempco_chop chop tempco function ota startup mirrors'`` on the circuit of commit 3a96cb1 (the startup draws of seeds 4 and 5 from the same command on a checkout of 735b3cc, whose netlists and decks are the same; the por rows were not run again, because pg_por and its bench are unchanged since the record at commit 33b6d9c, where they held on all five draws). Each sampled row of the sign-off configuration runs on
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
   * - startup_dip
     - slow ramp=10u temp=-40
     - at least 50
     - %
     - 77.3
     - 76.13
     - 74.7
     - 75.15
     - 69.46
     - 5 of 5
   * - startup_dip
     - slow ramp=10u temp=125
     - at least 50
     - %
     - 95.56
     - 95.56
     - 95.58
     - 95.76
     - 95.63
     - 5 of 5
   * - startup_dip
     - slow ramp=1m temp=-40
     - at least 50
     - %
     - 92.93
     - 92.37
     - 92.74
     - 92.72
     - 92.16
     - 5 of 5
   * - startup_dip
     - slow ramp=1m temp=125
     - at least 50
     - %
     - 96.36
     - 96.27
     - 96.33
     - 96.35
     - 96.23
     - 5 of 5
   * - vos_p_sigma
     - slow, sigma
     - at most 0.65
     - mV
     - 0.2502
     - 0.2677
     - 0.2109
     - 0.246
     - 0.2684
     - 5 of 5
   * - temp_error_samples
     - slow vdd=1.62
     - at most 2
     - C
     - 1.648
     - 1.787
     - 1.774
     - 1.684
     - 1.589
     - 5 of 5
   * - temp_error_samples
     - tt vdd=1.62
     - at most 2
     - C
     - 1.619
     - 1.743
     - 1.723
     - 1.638
     - 1.513
     - 5 of 5
   * - temp_error_sigma
     - slow vdd=1.62, sigma
     - at most 0.35
     - C
     - 0.2234
     - 0.2199
     - 0.2736
     - 0.1927
     - 0.2401
     - 5 of 5
   * - temp_error_sigma
     - tt vdd=1.62, sigma
     - at most 0.35
     - C
     - 0.2082
     - 0.202
     - 0.2452
     - 0.1797
     - 0.2133
     - 5 of 5
   * - temp_error_fixed_samples
     - slow vdd=1.62
     - at most 1
     - C
     - 0.4381
     - 0.5766
     - 0.5642
     - 0.4739
     - 0.73
     - 5 of 5
   * - pair_dveb_sigma
     - slow, sigma
     - at most 0.2
     - mV
     - 0.1519
     - 0.1116
     - 0.1195
     - 0.1089
     - 0.1065
     - 5 of 5
   * - chop_ripple_ptat
     - slow
     - at most 10
     - %
     - 5.838
     - 6.992
     - 6.838
     - 5.553
     - 7.221
     - 5 of 5
   * - chop_ripple_ref
     - slow
     - at most 10
     - %
     - 4.247
     - 5.053
     - 4.999
     - 4.024
     - 5.17
     - 5 of 5
   * - chop_temp_error_sigma
     - slow vdd=1.62, sigma
     - at most 0.2
     - C
     - 0.1377
     - 0.1354
     - 0.1672
     - 0.1261
     - 0.147
     - 5 of 5
   * - chop_temp_error_fixed_samples
     - slow vdd=1.62
     - at most 1
     - C
     - 0.3153
     - 0.3137
     - 0.4027
     - 0.247
     - 0.3717
     - 5 of 5
   * - chop_vos_avg
     - slow vdd=1.62
     - at most 0.1
     - mV
     - 0.08444
     - 0.06252
     - 0.07132
     - 0.06629
     - 0.06892
     - 5 of 5
   * - chop_vos_avg_sigma
     - slow vdd=1.62, sigma
     - at most 0.05
     - mV
     - 0.02646
     - 0.02205
     - 0.02557
     - 0.02404
     - 0.02328
     - 5 of 5
   * - iref_sigma
     - slow, sigma/mean
     - at most 0.03
     - 
     - 0.005198
     - 0.005118
     - 0.00599
     - 0.006099
     - 0.004741
     - 5 of 5
   * - startup_settle
     - slow ramp=10u temp=-40
     - at most 1
     - %
     - 0.09389
     - 0.1632
     - 0.1854
     - 0.09424
     - 0.2512
     - 5 of 5
   * - startup_settle
     - slow ramp=10u temp=125
     - at most 1
     - %
     - 0.02145
     - 0.01943
     - 0.02036
     - 0.0208
     - 0.0248
     - 5 of 5
   * - startup_settle
     - slow ramp=1m temp=-40
     - at most 1
     - %
     - 6.055e-08
     - 8.274e-08
     - 7.896e-08
     - 6.663e-08
     - 7.298e-08
     - 5 of 5
   * - startup_settle
     - slow ramp=1m temp=125
     - at most 1
     - %
     - 1.063e-06
     - 1.35e-06
     - 1.106e-06
     - 1.001e-06
     - 1.608e-06
     - 5 of 5
   * - startup_path
     - slow ramp=10u temp=-40
     - at most 10
     - nA
     - 0.4282
     - 0.4242
     - 0.4277
     - 0.4289
     - 0.4285
     - 5 of 5
   * - startup_path
     - slow ramp=10u temp=125
     - at most 10
     - nA
     - 3.366
     - 3.372
     - 3.369
     - 3.357
     - 3.384
     - 5 of 5
   * - startup_path
     - slow ramp=1m temp=-40
     - at most 10
     - nA
     - 0.1595
     - 0.1597
     - 0.1598
     - 0.1596
     - 0.16
     - 5 of 5
   * - startup_path
     - slow ramp=1m temp=125
     - at most 10
     - nA
     - 2.026
     - 2.03
     - 2.029
     - 2.044
     - 2.052
     - 5 of 5
   * - startup_live
     - slow ramp=10u temp=-40
     - 3.75 to 6.25
     - uA
     - 4.368
     - 4.373
     - 4.366
     - 4.376
     - 4.373
     - 5 of 5
   * - startup_live
     - slow ramp=10u temp=125
     - 3.75 to 6.25
     - uA
     - 4.402
     - 4.401
     - 4.396
     - 4.404
     - 4.403
     - 5 of 5
   * - startup_live
     - slow ramp=1m temp=-40
     - 3.75 to 6.25
     - uA
     - 4.368
     - 4.373
     - 4.366
     - 4.376
     - 4.373
     - 5 of 5
   * - startup_live
     - slow ramp=1m temp=125
     - 3.75 to 6.25
     - uA
     - 4.402
     - 4.401
     - 4.396
     - 4.404
     - 4.403
     - 5 of 5

0 of 30 rows and conditions miss on at least one draw.
