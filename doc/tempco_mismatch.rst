.. written by model/tempco_mismatch.py; do not edit

Temperature error over mismatch: transistors against the model
==============================================================

Made by ``make tempco-mismatch``. The tempco bench runs on 30 mismatch samples of the slow corner at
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

The 30 fixed-seed samples (ngspice seed = sample number). Run folder ``build/tempco_mismatch/tempco``.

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
     - -0.131
     - 0.079
     - 0.194
     - 1.388
     - 1.355
     - 0.186
     - 0.162
   * - 2
     - 0.418
     - 0.209
     - 0.146
     - 1.537
     - 1.545
     - 0.328
     - 0.339
   * - 3
     - -0.080
     - -0.189
     - -0.002
     - 1.056
     - 0.995
     - 0.209
     - 0.239
   * - 4
     - 0.042
     - 0.123
     - -0.073
     - 1.333
     - 1.373
     - 0.134
     - 0.168
   * - 5
     - -0.706
     - 0.095
     - 0.339
     - 0.885
     - 0.797
     - 0.372
     - 0.438
   * - 6
     - -0.355
     - -0.137
     - 0.143
     - 0.866
     - 0.768
     - 0.385
     - 0.463
   * - 7
     - 0.444
     - -0.226
     - -0.750
     - 1.342
     - 1.512
     - 0.141
     - 0.311
   * - 8
     - 0.681
     - 0.224
     - 1.121
     - 2.149
     - 1.870
     - 0.938
     - 0.660
   * - 9
     - -0.369
     - 0.087
     - -0.133
     - 0.890
     - 0.954
     - 0.364
     - 0.285
   * - 10
     - 0.890
     - -0.134
     - -0.159
     - 1.506
     - 1.503
     - 0.296
     - 0.293
   * - 11
     - -0.605
     - -0.104
     - -0.803
     - 0.471
     - 0.647
     - 0.768
     - 0.578
   * - 12
     - -0.171
     - 0.003
     - 0.597
     - 1.422
     - 1.237
     - 0.223
     - 0.068
   * - 13
     - -0.728
     - 0.142
     - 0.004
     - 0.900
     - 0.931
     - 0.352
     - 0.331
   * - 14
     - -0.132
     - -0.115
     - -0.785
     - 0.870
     - 1.059
     - 0.367
     - 0.201
   * - 15
     - -0.011
     - -0.041
     - -0.087
     - 1.184
     - 1.169
     - 0.075
     - 0.069
   * - 16
     - 0.008
     - 0.196
     - -0.424
     - 1.096
     - 1.272
     - 0.153
     - 0.090
   * - 17
     - -0.723
     - -0.046
     - 0.152
     - 0.841
     - 0.754
     - 0.408
     - 0.475
   * - 18
     - -0.160
     - -0.086
     - -0.015
     - 1.009
     - 0.990
     - 0.249
     - 0.264
   * - 19
     - -0.346
     - -0.030
     - -0.362
     - 0.947
     - 1.031
     - 0.300
     - 0.221
   * - 20
     - 0.109
     - 0.049
     - 0.013
     - 1.380
     - 1.390
     - 0.181
     - 0.192
   * - 21
     - -0.024
     - 0.074
     - 0.146
     - 1.091
     - 1.065
     - 0.171
     - 0.166
   * - 22
     - 0.311
     - 0.093
     - 0.581
     - 1.458
     - 1.300
     - 0.258
     - 0.101
   * - 23
     - 0.138
     - 0.035
     - -0.002
     - 1.070
     - 1.075
     - 0.182
     - 0.141
   * - 24
     - 0.047
     - 0.068
     - 0.445
     - 1.516
     - 1.409
     - 0.309
     - 0.212
   * - 25
     - 0.243
     - 0.014
     - 0.119
     - 1.455
     - 1.424
     - 0.257
     - 0.231
   * - 26
     - 0.251
     - -0.148
     - -0.317
     - 1.436
     - 1.503
     - 0.227
     - 0.304
   * - 27
     - 0.065
     - -0.015
     - 0.514
     - 1.595
     - 1.425
     - 0.385
     - 0.226
   * - 28
     - -0.484
     - -0.081
     - 0.155
     - 0.947
     - 0.863
     - 0.307
     - 0.385
   * - 29
     - -0.328
     - 0.085
     - 0.382
     - 1.304
     - 1.211
     - 0.121
     - 0.074
   * - 30
     - 0.458
     - 0.174
     - 0.420
     - 1.714
     - 1.638
     - 0.504
     - 0.428

Reciprocal fit: transistors mean 1.222 C, sigma 0.340 C, largest 2.149 C, 1 of 30 above 2 C and 21 above 1 C. Model mean 1.202 C, sigma 0.297 C, largest 1.870 C. Model less transistors: mean -0.020 C, sigma 0.112 C, correlation 0.947. The sigmas differ by -0.043 C against 0.068 C allowed: holds.

With the fixed curvature term: transistors mean 0.305 C, sigma 0.181 C, largest 0.938 C, 0 of 30 above 2 C and 0 above 1 C. Model mean 0.271 C, sigma 0.150 C, largest 0.660 C. Model less transistors: mean -0.034 C, sigma 0.097 C, correlation 0.843. The sigmas differ by -0.031 C against 0.050 C allowed: holds.

Sigma of the pair's delta VEB intercept: 0.122 mV.
Sigma of the delta VEB change intercept: 0.424 mV.
Sigma of the loop offset: 0.406 mV.

Draw of seed 2
--------------

Another 30 samples, from ``signoff sim ... --seed 2``. Run folder ``build/tempco_mismatch/tempco_seed2``.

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
     - 1.378
     - 0.207
     - 0.448
     - 2.351
     - 2.265
     - 1.140
     - 1.054
   * - 2
     - 0.139
     - 0.189
     - -0.093
     - 1.692
     - 1.771
     - 0.482
     - 0.561
   * - 3
     - 0.281
     - -0.025
     - 0.130
     - 1.376
     - 1.316
     - 0.177
     - 0.123
   * - 4
     - 0.997
     - 0.036
     - 0.036
     - 1.746
     - 1.741
     - 0.536
     - 0.531
   * - 5
     - -0.077
     - 0.044
     - 0.247
     - 1.530
     - 1.483
     - 0.325
     - 0.283
   * - 6
     - 0.297
     - 0.026
     - 0.392
     - 1.667
     - 1.552
     - 0.457
     - 0.343
   * - 7
     - -0.253
     - 0.244
     - 0.565
     - 1.460
     - 1.368
     - 0.262
     - 0.181
   * - 8
     - -0.238
     - -0.014
     - -0.000
     - 1.381
     - 1.380
     - 0.185
     - 0.187
   * - 9
     - 0.240
     - 0.027
     - -0.127
     - 1.110
     - 1.146
     - 0.143
     - 0.114
   * - 10
     - -0.737
     - -0.051
     - 0.395
     - 0.942
     - 0.811
     - 0.312
     - 0.424
   * - 11
     - 0.205
     - -0.219
     - -0.359
     - 0.937
     - 0.973
     - 0.329
     - 0.277
   * - 12
     - 0.093
     - 0.073
     - -0.153
     - 1.290
     - 1.364
     - 0.107
     - 0.173
   * - 13
     - 0.568
     - 0.075
     - -0.380
     - 1.626
     - 1.784
     - 0.417
     - 0.574
   * - 14
     - 0.468
     - 0.207
     - -0.412
     - 1.577
     - 1.776
     - 0.367
     - 0.566
   * - 15
     - -0.307
     - -0.054
     - 0.248
     - 1.333
     - 1.239
     - 0.145
     - 0.088
   * - 16
     - -0.536
     - -0.177
     - -0.348
     - 0.555
     - 0.609
     - 0.698
     - 0.638
   * - 17
     - -0.438
     - -0.010
     - 0.001
     - 1.022
     - 1.009
     - 0.236
     - 0.236
   * - 18
     - -0.497
     - -0.095
     - -0.118
     - 1.261
     - 1.252
     - 0.075
     - 0.079
   * - 19
     - -0.573
     - 0.110
     - 0.076
     - 0.846
     - 0.871
     - 0.405
     - 0.372
   * - 20
     - -0.310
     - -0.261
     - -0.214
     - 0.713
     - 0.697
     - 0.539
     - 0.535
   * - 21
     - 0.109
     - -0.342
     - -0.514
     - 0.900
     - 0.944
     - 0.339
     - 0.284
   * - 22
     - -0.303
     - -0.111
     - -0.254
     - 0.937
     - 0.962
     - 0.316
     - 0.286
   * - 23
     - -0.269
     - -0.214
     - -0.061
     - 1.014
     - 0.960
     - 0.237
     - 0.293
   * - 24
     - 0.166
     - 0.151
     - 0.682
     - 1.394
     - 1.228
     - 0.201
     - 0.043
   * - 25
     - -0.458
     - -0.044
     - -0.061
     - 1.044
     - 1.059
     - 0.217
     - 0.207
   * - 26
     - -0.274
     - 0.083
     - 0.257
     - 1.097
     - 1.053
     - 0.184
     - 0.191
   * - 27
     - -0.782
     - -0.070
     - -0.120
     - 0.570
     - 0.570
     - 0.679
     - 0.668
   * - 28
     - 0.149
     - -0.113
     - -0.288
     - 0.864
     - 0.913
     - 0.385
     - 0.315
   * - 29
     - -0.352
     - -0.055
     - -0.172
     - 1.181
     - 1.239
     - 0.079
     - 0.081
   * - 30
     - 0.090
     - -0.100
     - 0.307
     - 1.469
     - 1.347
     - 0.266
     - 0.152

Reciprocal fit: transistors mean 1.230 C, sigma 0.392 C, largest 2.351 C, 1 of 30 above 2 C and 21 above 1 C. Model mean 1.223 C, sigma 0.389 C, largest 2.265 C. Model less transistors: mean -0.007 C, sigma 0.083 C, correlation 0.978. The sigmas differ by -0.003 C against 0.078 C allowed: holds.

With the fixed curvature term: transistors mean 0.341 C, sigma 0.221 C, largest 1.140 C, 0 of 30 above 2 C and 1 above 1 C. Model mean 0.329 C, sigma 0.228 C, largest 1.054 C. Model less transistors: mean -0.013 C, sigma 0.078 C, correlation 0.940. The sigmas differ by +0.006 C against 0.050 C allowed: holds.

Sigma of the pair's delta VEB intercept: 0.144 mV.
Sigma of the delta VEB change intercept: 0.307 mV.
Sigma of the loop offset: 0.486 mV.
