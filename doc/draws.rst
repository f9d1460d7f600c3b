.. written by doc/draws.py; do not edit

Sampled rows on 5 mismatch draws
================================

Made by ``signoff sim signoff/polar_gauge.toml BENCH --seed N`` on the circuit of commit dbdf2e9. The draw ci is the sign-off run of .ci/run on a fresh clone of that commit, which runs every sampled row. On the other draws the startup bench ran with seeds 2, 3 and 4 and the function and ota benches with seeds 2 to 5; the other benches were not run on them. On seed 3 four of the 120 power-down runs (1 ms ramp, 125 C) timed out at 30 minutes while the machine was loaded, so that draw has no value for powercycle_settle and powercycle_path. Each sampled row of the sign-off configuration runs on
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
     - -
     - -
     - -
     - -
     - 1 of 1
   * - por_trip
     - fast temp=125
     - 1.3 to 1.5
     - V
     - 1.429
     - -
     - -
     - -
     - -
     - 1 of 1
   * - por_trip
     - slow temp=-40
     - 1.3 to 1.5
     - V
     - 1.427
     - -
     - -
     - -
     - -
     - 1 of 1
   * - por_trip
     - slow temp=125
     - 1.3 to 1.5
     - V
     - 1.429
     - -
     - -
     - -
     - -
     - 1 of 1
   * - por_trip
     - tt temp=-40
     - 1.3 to 1.5
     - V
     - 1.424
     - -
     - -
     - -
     - -
     - 1 of 1
   * - por_trip
     - tt temp=125
     - 1.3 to 1.5
     - V
     - 1.428
     - -
     - -
     - -
     - -
     - 1 of 1
   * - por_pulse
     - tt temp=-40
     - 2.3 to 4.7
     - us
     - 3.179
     - -
     - -
     - -
     - -
     - 1 of 1
   * - por_pulse
     - tt temp=125
     - 2.3 to 4.7
     - us
     - 3.402
     - -
     - -
     - -
     - -
     - 1 of 1
   * - por_rst_pulse
     - tt temp=-40
     - 2.3 to 4.7
     - us
     - 3.138
     - -
     - -
     - -
     - -
     - 1 of 1
   * - por_rst_pulse
     - tt temp=125
     - 2.3 to 4.7
     - us
     - 3.365
     - -
     - -
     - -
     - -
     - 1 of 1
   * - startup_dip
     - slow ramp=10u temp=-40
     - at least 50
     - %
     - 68.76
     - 68.44
     - 75.08
     - 75.44
     - -
     - 4 of 4
   * - startup_dip
     - slow ramp=10u temp=125
     - at least 50
     - %
     - 95.42
     - 95.64
     - 95.43
     - 95.66
     - -
     - 4 of 4
   * - startup_dip
     - slow ramp=1m temp=-40
     - at least 50
     - %
     - 83.28
     - 83.34
     - 82.17
     - 83.66
     - -
     - 4 of 4
   * - startup_dip
     - slow ramp=1m temp=125
     - at least 50
     - %
     - 96.28
     - 96.39
     - 96.26
     - 96.29
     - -
     - 4 of 4
   * - powercycle_settle
     - slow cycle=1 fall=1m off=20u ramp=10u temp=-40
     - at most 1
     - %
     - 0.02912
     - 0.03583
     - -
     - 0.03972
     - -
     - 3 of 3
   * - powercycle_settle
     - slow cycle=1 fall=1m off=20u ramp=10u temp=125
     - at most 1
     - %
     - 0.01827
     - 0.01668
     - -
     - 0.01802
     - -
     - 3 of 3
   * - powercycle_settle
     - slow cycle=1 fall=1m off=20u ramp=1m temp=-40
     - at most 1
     - %
     - 7.202e-08
     - 7.749e-08
     - -
     - 6.476e-08
     - -
     - 3 of 3
   * - powercycle_settle
     - slow cycle=1 fall=1m off=20u ramp=1m temp=125
     - at most 1
     - %
     - 1.048e-06
     - 1.335e-06
     - -
     - 1.002e-06
     - -
     - 3 of 3
   * - powercycle_path
     - slow cycle=1 fall=1m off=20u ramp=10u temp=-40
     - at most 10
     - nA
     - 0.4377
     - 0.4426
     - -
     - 0.4448
     - -
     - 3 of 3
   * - powercycle_path
     - slow cycle=1 fall=1m off=20u ramp=10u temp=125
     - at most 10
     - nA
     - 3.37
     - 3.379
     - -
     - 3.409
     - -
     - 3 of 3
   * - powercycle_path
     - slow cycle=1 fall=1m off=20u ramp=1m temp=-40
     - at most 10
     - nA
     - 0.1531
     - 0.1534
     - -
     - 0.1536
     - -
     - 3 of 3
   * - powercycle_path
     - slow cycle=1 fall=1m off=20u ramp=1m temp=125
     - at most 10
     - nA
     - 2.035
     - 2.039
     - -
     - 2.019
     - -
     - 3 of 3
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
     - -
     - -
     - -
     - -
     - 1 of 1
   * - temp_error_samples
     - tt vdd=1.62
     - at most 2
     - C
     - 1.619
     - -
     - -
     - -
     - -
     - 1 of 1
   * - temp_error_sigma
     - slow vdd=1.62, sigma
     - at most 0.35
     - C
     - 0.2235
     - -
     - -
     - -
     - -
     - 1 of 1
   * - temp_error_sigma
     - tt vdd=1.62, sigma
     - at most 0.35
     - C
     - 0.2082
     - -
     - -
     - -
     - -
     - 1 of 1
   * - temp_error_fixed_samples
     - slow vdd=1.62
     - at most 1
     - C
     - 0.4384
     - -
     - -
     - -
     - -
     - 1 of 1
   * - pair_dveb_sigma
     - slow, sigma
     - at most 0.2
     - mV
     - 0.1519
     - -
     - -
     - -
     - -
     - 1 of 1
   * - chop_ripple_ptat
     - slow
     - at most 10
     - %
     - 5.838
     - -
     - -
     - -
     - -
     - 1 of 1
   * - chop_ripple_ref
     - slow
     - at most 10
     - %
     - 4.247
     - -
     - -
     - -
     - -
     - 1 of 1
   * - chop_temp_error_sigma
     - slow vdd=1.62, sigma
     - at most 0.2
     - C
     - 0.1377
     - -
     - -
     - -
     - -
     - 1 of 1
   * - chop_temp_error_fixed_samples
     - slow vdd=1.62
     - at most 1
     - C
     - 0.3156
     - -
     - -
     - -
     - -
     - 1 of 1
   * - chop_vos_avg
     - slow vdd=1.62
     - at most 0.1
     - mV
     - 0.08444
     - -
     - -
     - -
     - -
     - 1 of 1
   * - chop_vos_avg_sigma
     - slow vdd=1.62, sigma
     - at most 0.05
     - mV
     - 0.02646
     - -
     - -
     - -
     - -
     - 1 of 1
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
     - 0.117
     - 0.1856
     - 0.2036
     - 0.1412
     - -
     - 4 of 4
   * - startup_settle
     - slow ramp=10u temp=125
     - at most 1
     - %
     - 0.02194
     - 0.01895
     - 0.01959
     - 0.02017
     - -
     - 4 of 4
   * - startup_settle
     - slow ramp=1m temp=-40
     - at most 1
     - %
     - 1.76e-07
     - 2.065e-07
     - 1.439e-07
     - 1.469e-07
     - -
     - 4 of 4
   * - startup_settle
     - slow ramp=1m temp=125
     - at most 1
     - %
     - 1.054e-06
     - 1.33e-06
     - 1.101e-06
     - 1.005e-06
     - -
     - 4 of 4
   * - startup_path
     - slow ramp=10u temp=-40
     - at most 10
     - nA
     - 0.4262
     - 0.4303
     - 0.4389
     - 0.43
     - -
     - 4 of 4
   * - startup_path
     - slow ramp=10u temp=125
     - at most 10
     - nA
     - 3.387
     - 3.382
     - 3.347
     - 3.39
     - -
     - 4 of 4
   * - startup_path
     - slow ramp=1m temp=-40
     - at most 10
     - nA
     - 0.1595
     - 0.1597
     - 0.1598
     - 0.1595
     - -
     - 4 of 4
   * - startup_path
     - slow ramp=1m temp=125
     - at most 10
     - nA
     - 2.035
     - 2.039
     - 2.032
     - 2.019
     - -
     - 4 of 4
   * - startup_live
     - slow ramp=10u temp=-40
     - 3.75 to 6.25
     - uA
     - 4.368
     - 4.373
     - 4.366
     - 4.376
     - -
     - 4 of 4
   * - startup_live
     - slow ramp=10u temp=125
     - 3.75 to 6.25
     - uA
     - 4.402
     - 4.401
     - 4.396
     - 4.404
     - -
     - 4 of 4
   * - startup_live
     - slow ramp=1m temp=-40
     - 3.75 to 6.25
     - uA
     - 4.368
     - 4.373
     - 4.366
     - 4.376
     - -
     - 4 of 4
   * - startup_live
     - slow ramp=1m temp=125
     - 3.75 to 6.25
     - uA
     - 4.402
     - 4.401
     - 4.396
     - 4.404
     - -
     - 4 of 4

0 of 48 rows and conditions miss on at least one draw.
