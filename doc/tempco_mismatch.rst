.. written by model/tempco_mismatch.py; do not edit

Temperature error over mismatch: transistors against the model
==============================================================

Made by ``python model/tempco_mismatch.py --cores 2 --seed 2 --work /work/runs/model/tempco_mismatch_full``. The tempco bench runs on 30 mismatch samples of the slow corner at
1.62 V (extracted core), and each sample's error after the reciprocal two-point fit, and
after the same fit less the readout's fixed curvature term, is set beside the model's with
that sample's own terms. The model is the one the model bench fits at slow and 1.62 V.
Its vos_p(T) and vos_v(T) are replaced by quadratics through the sample's own V(B) - V(A)
and V(D) - V(C), and v_12(T), a(T), m_p(T) and m_v(T) get the quadratic of their change from
the nominal run, from the mirror currents that the bench writes: v_12 = VT ln(I(Mp1)/I(Mp2)),
a = I(Mpa)/I(Mp2), m_p = I(Mpo)/I(Mp2) and m_v = I(Mvo)/I(Mv). The resistors and the pnps keep
their fitted values.

An intercept is the value at 0 K of the least-squares line of a sample's change against
absolute temperature. It is the part that the two-point fit cannot take out as a gain. The
delta VEB change is that of V(A) - V(EB), the pair's and the pnps' share together.

Fixed seeds
-----------

The 30 fixed-seed samples (ngspice seed = sample number). Run folder ``/work/runs/model/tempco_mismatch_full/tempco``.

.. list-table::
   :header-rows: 1

   * - sample
     - V(B) - V(A), mean, mV
     - pair's delta VEB intercept, mV
     - delta VEB change intercept, mV
     - transistors, C
     - model, C
     - transistors, fixed term, C
     - model, fixed term, C
   * - 1
     - -0.146
     - 0.208
     - 0.322
     - 1.453
     - 1.334
     - 0.292
     - 0.193
   * - 2
     - 0.631
     - 0.557
     - 0.493
     - 1.733
     - 1.494
     - 0.571
     - 0.343
   * - 3
     - -0.060
     - -0.481
     - -0.293
     - 0.468
     - 0.585
     - 0.783
     - 0.577
   * - 4
     - 0.104
     - 0.307
     - 0.110
     - 1.258
     - 1.161
     - 0.119
     - 0.025
   * - 5
     - -0.928
     - 0.268
     - 0.514
     - 0.559
     - 0.319
     - 0.675
     - 0.857
   * - 6
     - -0.432
     - -0.355
     - -0.074
     - 0.378
     - 0.422
     - 0.844
     - 0.751
   * - 7
     - 0.626
     - -0.599
     - -1.124
     - 1.157
     - 1.624
     - 0.079
     - 0.472
   * - 8
     - 0.986
     - 0.594
     - 1.490
     - 2.559
     - 2.020
     - 1.396
     - 0.858
   * - 9
     - -0.466
     - 0.227
     - 0.006
     - 0.502
     - 0.428
     - 0.751
     - 0.746
   * - 10
     - 1.289
     - -0.361
     - -0.388
     - 1.279
     - 1.424
     - 0.133
     - 0.270
   * - 11
     - -0.789
     - -0.278
     - -0.976
     - 0.170
     - 0.220
     - 1.270
     - 0.939
   * - 12
     - -0.214
     - -0.001
     - 0.593
     - 1.297
     - 1.125
     - 0.160
     - 0.116
   * - 13
     - -0.948
     - 0.385
     - 0.249
     - 0.982
     - 0.829
     - 0.244
     - 0.404
   * - 14
     - -0.127
     - -0.308
     - -0.977
     - 0.680
     - 1.025
     - 0.510
     - 0.198
   * - 15
     - 0.013
     - -0.103
     - -0.148
     - 0.761
     - 0.780
     - 0.444
     - 0.380
   * - 16
     - 0.088
     - 0.503
     - -0.118
     - 0.986
     - 0.935
     - 0.239
     - 0.256
   * - 17
     - -0.962
     - -0.117
     - 0.082
     - 0.569
     - 0.526
     - 0.631
     - 0.643
   * - 18
     - -0.163
     - -0.236
     - -0.166
     - 0.722
     - 0.822
     - 0.490
     - 0.381
   * - 19
     - -0.439
     - -0.069
     - -0.401
     - 0.714
     - 0.827
     - 0.502
     - 0.367
   * - 20
     - 0.196
     - 0.139
     - 0.102
     - 1.646
     - 1.592
     - 0.484
     - 0.430
   * - 21
     - 0.015
     - 0.200
     - 0.272
     - 0.817
     - 0.686
     - 0.391
     - 0.474
   * - 22
     - 0.473
     - 0.237
     - 0.725
     - 1.183
     - 0.918
     - 0.090
     - 0.248
   * - 23
     - 0.235
     - 0.089
     - 0.052
     - 0.599
     - 0.560
     - 0.602
     - 0.621
   * - 24
     - 0.101
     - 0.165
     - 0.542
     - 1.593
     - 1.420
     - 0.431
     - 0.273
   * - 25
     - 0.394
     - 0.032
     - 0.137
     - 1.490
     - 1.457
     - 0.348
     - 0.317
   * - 26
     - 0.359
     - -0.389
     - -0.559
     - 1.487
     - 1.759
     - 0.325
     - 0.601
   * - 27
     - 0.153
     - -0.034
     - 0.496
     - 1.736
     - 1.586
     - 0.574
     - 0.425
   * - 28
     - -0.611
     - -0.216
     - 0.021
     - 0.721
     - 0.746
     - 0.484
     - 0.457
   * - 29
     - -0.392
     - 0.235
     - 0.532
     - 1.487
     - 1.279
     - 0.331
     - 0.134
   * - 30
     - 0.641
     - 0.444
     - 0.689
     - 1.880
     - 1.619
     - 0.718
     - 0.458

Reciprocal fit: transistors mean 1.095 C, sigma 0.544 C, largest 2.559 C, 1 of 30 above 2 C and 15 above 1 C. Model mean 1.051 C, sigma 0.480 C, largest 2.020 C. Model less transistors: mean -0.045 C, sigma 0.200 C, correlation 0.931. The sigmas differ by -0.064 C against 0.109 C allowed: holds.

With the fixed curvature term: transistors mean 0.497 C, sigma 0.310 C, largest 1.396 C, 0 of 30 above 2 C and 2 above 1 C. Model mean 0.440 C, sigma 0.232 C, largest 0.939 C. Model less transistors: mean -0.057 C, sigma 0.191 C, correlation 0.790. The sigmas differ by -0.078 C against 0.062 C allowed: does not hold.

Sigma of the pair's delta VEB intercept: 0.321 mV.
Sigma of the delta VEB change intercept: 0.557 mV.
Sigma of the loop offset: 0.558 mV.

Draw of seed 2
--------------

Another 30 samples, from ``signoff sim ... --seed 2``. Run folder ``/work/runs/model/tempco_mismatch_full/tempco_seed2``.

.. list-table::
   :header-rows: 1

   * - sample
     - V(B) - V(A), mean, mV
     - pair's delta VEB intercept, mV
     - delta VEB change intercept, mV
     - transistors, C
     - model, C
     - transistors, fixed term, C
     - model, fixed term, C
   * - 1
     - 1.971
     - 0.536
     - 0.774
     - 2.908
     - 2.595
     - 1.743
     - 1.432
   * - 2
     - 0.218
     - 0.495
     - 0.213
     - 2.203
     - 2.060
     - 1.040
     - 0.897
   * - 3
     - 0.463
     - -0.059
     - 0.095
     - 1.294
     - 1.264
     - 0.145
     - 0.117
   * - 4
     - 1.440
     - 0.105
     - 0.103
     - 1.811
     - 1.755
     - 0.649
     - 0.593
   * - 5
     - -0.074
     - 0.094
     - 0.298
     - 1.748
     - 1.666
     - 0.586
     - 0.505
   * - 6
     - 0.456
     - 0.091
     - 0.457
     - 1.792
     - 1.630
     - 0.630
     - 0.469
   * - 7
     - -0.300
     - 0.632
     - 0.952
     - 1.817
     - 1.437
     - 0.655
     - 0.302
   * - 8
     - -0.297
     - -0.030
     - -0.016
     - 1.523
     - 1.538
     - 0.372
     - 0.386
   * - 9
     - 0.398
     - 0.083
     - -0.072
     - 1.024
     - 1.026
     - 0.162
     - 0.177
   * - 10
     - -0.978
     - -0.132
     - 0.315
     - 0.437
     - 0.346
     - 0.797
     - 0.829
   * - 11
     - 0.353
     - -0.551
     - -0.691
     - 0.485
     - 0.744
     - 0.773
     - 0.446
   * - 12
     - 0.188
     - 0.204
     - -0.022
     - 1.469
     - 1.452
     - 0.316
     - 0.306
   * - 13
     - 0.857
     - 0.191
     - -0.266
     - 2.053
     - 2.142
     - 0.890
     - 0.979
   * - 14
     - 0.687
     - 0.552
     - -0.068
     - 2.052
     - 2.011
     - 0.889
     - 0.849
   * - 15
     - -0.391
     - -0.147
     - 0.156
     - 1.212
     - 1.209
     - 0.114
     - 0.139
   * - 16
     - -0.695
     - -0.465
     - -0.635
     - 0.178
     - 0.282
     - 1.249
     - 0.946
   * - 17
     - -0.581
     - -0.026
     - -0.014
     - 0.773
     - 0.763
     - 0.457
     - 0.418
   * - 18
     - -0.676
     - -0.243
     - -0.264
     - 1.290
     - 1.403
     - 0.145
     - 0.257
   * - 19
     - -0.753
     - 0.291
     - 0.258
     - 0.600
     - 0.482
     - 0.613
     - 0.704
   * - 20
     - -0.370
     - -0.697
     - -0.649
     - 0.334
     - 0.113
     - 1.424
     - 1.065
   * - 21
     - 0.200
     - -0.887
     - -1.059
     - 0.204
     - 0.617
     - 1.017
     - 0.544
   * - 22
     - -0.361
     - -0.283
     - -0.425
     - 0.543
     - 0.683
     - 0.695
     - 0.503
   * - 23
     - -0.331
     - -0.549
     - -0.396
     - 0.662
     - 0.878
     - 0.538
     - 0.336
   * - 24
     - 0.298
     - 0.392
     - 0.922
     - 1.313
     - 0.968
     - 0.175
     - 0.201
   * - 25
     - -0.565
     - -0.120
     - -0.136
     - 0.954
     - 1.030
     - 0.281
     - 0.200
   * - 26
     - -0.364
     - 0.207
     - 0.382
     - 0.634
     - 0.462
     - 0.651
     - 0.710
   * - 27
     - -1.047
     - -0.185
     - -0.233
     - 0.153
     - 0.110
     - 1.220
     - 1.106
   * - 28
     - 0.250
     - -0.296
     - -0.472
     - 0.263
     - 0.403
     - 0.971
     - 0.756
   * - 29
     - -0.454
     - -0.162
     - -0.279
     - 1.202
     - 1.368
     - 0.072
     - 0.252
   * - 30
     - 0.152
     - -0.258
     - 0.148
     - 1.293
     - 1.290
     - 0.159
     - 0.143

Reciprocal fit: transistors mean 1.141 C, sigma 0.705 C, largest 2.908 C, 4 of 30 above 2 C and 17 above 1 C. Model mean 1.124 C, sigma 0.642 C, largest 2.595 C. Model less transistors: mean -0.017 C, sigma 0.176 C, correlation 0.970. The sigmas differ by -0.063 C against 0.141 C allowed: holds.

With the fixed curvature term: transistors mean 0.648 C, sigma 0.425 C, largest 1.743 C, 0 of 30 above 2 C and 6 above 1 C. Model mean 0.552 C, sigma 0.342 C, largest 1.432 C. Model less transistors: mean -0.095 C, sigma 0.163 C, correlation 0.932. The sigmas differ by -0.083 C against 0.085 C allowed: holds.

Sigma of the pair's delta VEB intercept: 0.375 mV.
Sigma of the delta VEB change intercept: 0.468 mV.
Sigma of the loop offset: 0.681 mV.
