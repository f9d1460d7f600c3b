.. written by model/tempco_mismatch.py; do not edit

Temperature error over mismatch: transistors against the model
==============================================================

Made by ``make tempco-mismatch``. The tempco bench runs on 30 mismatch samples of the slow corner at
1.62 V in the error budget's configuration (``model/budget.toml``: pg_mirrors a schematic, so that its
devices' currents can be read, and the rest of the core extracted), in static mode (tempco_budget bench,
14 temperatures) and in chopped mode (tempco_chop_budget bench: CHOP at 50 kHz, five temperatures,
every figure averaged over two whole periods). Each sample's error after the reciprocal two-point fit,
and after the same fit less the readout's fixed curvature term, is set beside the model's with that
sample's own terms, read at the same temperatures. The model is the one that the model bench (static) or
the model_chop bench (chopped) fits at slow and 1.62 V. Its vos_p(T) and vos_v(T) are replaced by
quadratics through the sample's own V(B) - V(A) and V(D) - V(C), and the mirror terms get the quadratic
of their change from the nominal run, from the device currents of the schematic pg_mirrors that the
bench writes. In static mode these are v_12 = VT ln(I(Mp1)/I(Mp2)), a = I(Mpa)/I(Mp2),
m_p = I(Mpo)/I(Mp2) and m_v = I(Mvo)/I(Mv). In chopped mode R1 carries Mp2 in one state and Mp1 in the
other, so a and m_p are taken against the mean of I(Mp1) and I(Mp2), and v_12 gets the change of the
loop's own V(A) - V(EB). The pair swap leaves only a residue of VT ln(I(Mp1)/I(Mp2)) in it, but the
pnp array's own mismatch stays, and this v_12 carries it. Otherwise the resistors and the pnps keep
their fitted values.

An intercept is the value at 0 K of the least-squares line of a sample's change against
absolute temperature. It is the part that the two-point fit cannot take out as a gain. The
delta VEB change is that of V(A) - V(EB), the pair's and the pnps' share together. In chopped mode the
pair's share is VT ln(I(Mp1)/I(Mp2)) with the sign of the state that steers Mp1 to A, averaged over
whole periods.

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
     - -0.007
     - 0.199
     - 0.332
     - 1.519
     - 1.456
     - 0.316
     - 0.252
   * - 2
     - -0.103
     - 0.111
     - -0.100
     - 1.313
     - 1.372
     - 0.126
     - 0.182
   * - 3
     - -0.085
     - 0.219
     - 0.424
     - 1.296
     - 1.216
     - 0.119
     - 0.057
   * - 4
     - 0.357
     - 0.098
     - -0.196
     - 1.581
     - 1.686
     - 0.371
     - 0.476
   * - 5
     - -0.051
     - 0.031
     - 0.078
     - 1.169
     - 1.160
     - 0.105
     - 0.113
   * - 6
     - 0.245
     - -0.206
     - -0.360
     - 1.228
     - 1.273
     - 0.059
     - 0.104
   * - 7
     - -0.280
     - 0.050
     - 0.043
     - 1.152
     - 1.138
     - 0.115
     - 0.132
   * - 8
     - -0.016
     - -0.167
     - -0.296
     - 1.053
     - 1.092
     - 0.198
     - 0.164
   * - 9
     - -0.050
     - -0.009
     - -0.302
     - 1.246
     - 1.330
     - 0.076
     - 0.149
   * - 10
     - 0.263
     - -0.101
     - -0.183
     - 1.396
     - 1.418
     - 0.201
     - 0.229
   * - 11
     - -0.176
     - 0.147
     - 0.248
     - 1.311
     - 1.268
     - 0.128
     - 0.099
   * - 12
     - 0.121
     - -0.175
     - 0.247
     - 1.277
     - 1.143
     - 0.105
     - 0.118
   * - 13
     - -0.052
     - 0.049
     - -0.095
     - 1.554
     - 1.598
     - 0.344
     - 0.395
   * - 14
     - -0.554
     - 0.100
     - 0.253
     - 1.301
     - 1.242
     - 0.122
     - 0.071
   * - 15
     - -0.223
     - -0.034
     - 0.575
     - 1.302
     - 1.110
     - 0.129
     - 0.163
   * - 16
     - -0.352
     - -0.007
     - 0.148
     - 1.399
     - 1.343
     - 0.205
     - 0.153
   * - 17
     - 0.056
     - -0.020
     - -0.121
     - 1.512
     - 1.550
     - 0.307
     - 0.354
   * - 18
     - -0.308
     - -0.132
     - -0.631
     - 0.975
     - 1.124
     - 0.268
     - 0.156
   * - 19
     - -0.287
     - 0.031
     - 0.081
     - 0.955
     - 0.927
     - 0.298
     - 0.302
   * - 20
     - -0.129
     - -0.017
     - -0.101
     - 1.191
     - 1.203
     - 0.089
     - 0.068
   * - 21
     - -0.333
     - -0.151
     - 0.055
     - 1.066
     - 0.991
     - 0.201
     - 0.265
   * - 22
     - -0.111
     - -0.119
     - 0.193
     - 1.333
     - 1.235
     - 0.149
     - 0.067
   * - 23
     - 0.137
     - 0.096
     - 0.139
     - 1.167
     - 1.140
     - 0.109
     - 0.106
   * - 24
     - 0.076
     - -0.204
     - -0.141
     - 1.040
     - 1.016
     - 0.225
     - 0.228
   * - 25
     - 0.192
     - -0.021
     - 0.179
     - 1.362
     - 1.287
     - 0.172
     - 0.099
   * - 26
     - 0.172
     - 0.162
     - 0.593
     - 1.510
     - 1.367
     - 0.310
     - 0.166
   * - 27
     - 0.257
     - -0.012
     - -0.044
     - 1.355
     - 1.360
     - 0.164
     - 0.179
   * - 28
     - 0.144
     - 0.111
     - -0.284
     - 1.305
     - 1.431
     - 0.117
     - 0.235
   * - 29
     - -0.474
     - -0.035
     - -0.002
     - 1.021
     - 1.018
     - 0.236
     - 0.238
   * - 30
     - -0.526
     - -0.117
     - -0.097
     - 0.897
     - 0.874
     - 0.354
     - 0.362

Reciprocal fit: transistors mean 1.259 C, sigma 0.184 C, largest 1.581 C, 0 of 30 above 2 C and 27 above 1 C. Model mean 1.246 C, sigma 0.194 C, largest 1.686 C. Model less transistors: mean -0.014 C, sigma 0.079 C, correlation 0.915. The sigmas differ by +0.010 C against 0.050 C allowed: holds.

With the fixed curvature term: transistors mean 0.191 C, sigma 0.092 C, largest 0.371 C, 0 of 30 above 2 C and 0 above 1 C. Model mean 0.189 C, sigma 0.106 C, largest 0.476 C. Model less transistors: mean -0.001 C, sigma 0.061 C, correlation 0.818. The sigmas differ by +0.014 C against 0.050 C allowed: holds.

Sigma of the pair's delta VEB intercept: 0.120 mV.
Sigma of the delta VEB change intercept: 0.276 mV.
Sigma of the loop offset: 0.245 mV.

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
     - 0.015
     - -0.050
     - 0.278
     - 1.346
     - 1.233
     - 0.160
     - 0.059
   * - 2
     - 0.139
     - 0.117
     - 0.083
     - 1.504
     - 1.508
     - 0.298
     - 0.299
   * - 3
     - -0.069
     - -0.029
     - 0.055
     - 1.103
     - 1.072
     - 0.163
     - 0.169
   * - 4
     - -0.582
     - 0.053
     - -0.085
     - 0.947
     - 0.984
     - 0.294
     - 0.260
   * - 5
     - -0.332
     - -0.038
     - 0.071
     - 1.077
     - 1.027
     - 0.186
     - 0.225
   * - 6
     - -0.137
     - -0.164
     - 0.205
     - 1.210
     - 1.095
     - 0.096
     - 0.175
   * - 7
     - -0.277
     - 0.075
     - -0.124
     - 1.171
     - 1.212
     - 0.101
     - 0.083
   * - 8
     - 0.264
     - 0.169
     - 0.029
     - 1.499
     - 1.517
     - 0.293
     - 0.308
   * - 9
     - 0.069
     - -0.271
     - -0.248
     - 1.154
     - 1.141
     - 0.130
     - 0.133
   * - 10
     - 0.169
     - 0.091
     - 0.227
     - 1.619
     - 1.583
     - 0.410
     - 0.377
   * - 11
     - -0.099
     - -0.117
     - -0.029
     - 1.087
     - 1.042
     - 0.177
     - 0.209
   * - 12
     - 0.226
     - -0.079
     - 0.132
     - 1.251
     - 1.183
     - 0.084
     - 0.076
   * - 13
     - -0.186
     - -0.005
     - 0.022
     - 1.117
     - 1.109
     - 0.154
     - 0.156
   * - 14
     - 0.189
     - 0.056
     - -0.008
     - 1.303
     - 1.324
     - 0.119
     - 0.140
   * - 15
     - -0.075
     - -0.141
     - -0.120
     - 1.259
     - 1.270
     - 0.086
     - 0.114
   * - 16
     - 0.186
     - 0.064
     - 0.442
     - 1.718
     - 1.602
     - 0.508
     - 0.394
   * - 17
     - 0.495
     - 0.211
     - 0.149
     - 1.592
     - 1.610
     - 0.382
     - 0.403
   * - 18
     - 0.144
     - -0.104
     - 0.160
     - 1.488
     - 1.396
     - 0.288
     - 0.201
   * - 19
     - -0.117
     - 0.157
     - 0.241
     - 1.546
     - 1.521
     - 0.340
     - 0.319
   * - 20
     - -0.091
     - 0.086
     - -0.261
     - 1.395
     - 1.499
     - 0.199
     - 0.308
   * - 21
     - 0.077
     - 0.014
     - 0.145
     - 1.448
     - 1.412
     - 0.250
     - 0.217
   * - 22
     - 0.143
     - -0.027
     - -0.094
     - 1.283
     - 1.293
     - 0.101
     - 0.107
   * - 23
     - 0.115
     - 0.173
     - 0.053
     - 1.493
     - 1.531
     - 0.289
     - 0.333
   * - 24
     - -0.336
     - -0.156
     - 0.020
     - 1.167
     - 1.113
     - 0.113
     - 0.163
   * - 25
     - 0.120
     - -0.032
     - -0.046
     - 1.181
     - 1.176
     - 0.103
     - 0.097
   * - 26
     - 0.333
     - 0.030
     - 0.381
     - 1.645
     - 1.522
     - 0.435
     - 0.319
   * - 27
     - 0.297
     - -0.039
     - -0.409
     - 1.101
     - 1.215
     - 0.147
     - 0.077
   * - 28
     - -0.122
     - -0.140
     - -0.086
     - 1.359
     - 1.346
     - 0.167
     - 0.164
   * - 29
     - -0.106
     - -0.039
     - -0.095
     - 1.102
     - 1.098
     - 0.163
     - 0.160
   * - 30
     - -0.143
     - -0.256
     - 0.063
     - 0.920
     - 0.799
     - 0.340
     - 0.428

Reciprocal fit: transistors mean 1.303 C, sigma 0.214 C, largest 1.718 C, 0 of 30 above 2 C and 28 above 1 C. Model mean 1.281 C, sigma 0.214 C, largest 1.610 C. Model less transistors: mean -0.022 C, sigma 0.062 C, correlation 0.959. The sigmas differ by +0.000 C against 0.050 C allowed: holds.

With the fixed curvature term: transistors mean 0.219 C, sigma 0.117 C, largest 0.508 C, 0 of 30 above 2 C and 0 above 1 C. Model mean 0.216 C, sigma 0.109 C, largest 0.428 C. Model less transistors: mean -0.003 C, sigma 0.055 C, correlation 0.884. The sigmas differ by -0.008 C against 0.050 C allowed: holds.

Sigma of the pair's delta VEB intercept: 0.123 mV.
Sigma of the delta VEB change intercept: 0.185 mV.
Sigma of the loop offset: 0.230 mV.

Chopped, fixed seeds
--------------------

The 30 fixed-seed samples (ngspice seed = sample number). Run folder ``build/tempco_mismatch/tempco_chop``.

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
     - -0.061
     - -0.001
     - 0.129
     - 1.290
     - 1.281
     - 0.119
     - 0.094
   * - 2
     - -0.004
     - -0.000
     - -0.209
     - 1.277
     - 1.273
     - 0.101
     - 0.104
   * - 3
     - 0.020
     - -0.001
     - 0.203
     - 1.208
     - 1.193
     - 0.072
     - 0.063
   * - 4
     - -0.014
     - -0.001
     - -0.292
     - 1.312
     - 1.307
     - 0.126
     - 0.139
   * - 5
     - -0.018
     - 0.000
     - 0.045
     - 1.167
     - 1.155
     - 0.098
     - 0.111
   * - 6
     - 0.014
     - -0.001
     - -0.150
     - 1.309
     - 1.308
     - 0.124
     - 0.139
   * - 7
     - -0.028
     - 0.000
     - -0.007
     - 1.199
     - 1.197
     - 0.073
     - 0.078
   * - 8
     - -0.004
     - -0.001
     - -0.129
     - 1.233
     - 1.228
     - 0.066
     - 0.065
   * - 9
     - 0.013
     - -0.000
     - -0.289
     - 1.282
     - 1.274
     - 0.106
     - 0.108
   * - 10
     - -0.008
     - 0.000
     - -0.079
     - 1.419
     - 1.421
     - 0.205
     - 0.225
   * - 11
     - -0.014
     - -0.000
     - 0.099
     - 1.245
     - 1.235
     - 0.083
     - 0.079
   * - 12
     - -0.006
     - -0.000
     - 0.418
     - 1.352
     - 1.343
     - 0.166
     - 0.153
   * - 13
     - 0.010
     - -0.000
     - -0.143
     - 1.510
     - 1.502
     - 0.294
     - 0.286
   * - 14
     - -0.019
     - 0.001
     - 0.149
     - 1.459
     - 1.454
     - 0.244
     - 0.238
   * - 15
     - 0.005
     - -0.000
     - 0.602
     - 1.435
     - 1.426
     - 0.232
     - 0.228
   * - 16
     - 0.032
     - -0.000
     - 0.154
     - 1.559
     - 1.555
     - 0.344
     - 0.339
   * - 17
     - 0.000
     - -0.000
     - -0.100
     - 1.485
     - 1.480
     - 0.269
     - 0.275
   * - 18
     - -0.002
     - -0.001
     - -0.496
     - 1.249
     - 1.243
     - 0.072
     - 0.087
   * - 19
     - -0.028
     - 0.000
     - 0.047
     - 0.990
     - 0.982
     - 0.238
     - 0.234
   * - 20
     - -0.021
     - 0.000
     - -0.083
     - 1.233
     - 1.226
     - 0.074
     - 0.053
   * - 21
     - -0.028
     - -0.001
     - 0.201
     - 1.356
     - 1.345
     - 0.167
     - 0.162
   * - 22
     - -0.017
     - -0.001
     - 0.307
     - 1.481
     - 1.474
     - 0.265
     - 0.258
   * - 23
     - -0.036
     - -0.001
     - 0.041
     - 0.980
     - 0.970
     - 0.247
     - 0.246
   * - 24
     - -0.013
     - -0.001
     - 0.063
     - 1.216
     - 1.212
     - 0.071
     - 0.063
   * - 25
     - -0.059
     - 0.000
     - 0.198
     - 1.278
     - 1.271
     - 0.111
     - 0.092
   * - 26
     - -0.028
     - -0.001
     - 0.425
     - 1.251
     - 1.238
     - 0.098
     - 0.061
   * - 27
     - -0.035
     - 0.000
     - -0.030
     - 1.242
     - 1.243
     - 0.083
     - 0.096
   * - 28
     - -0.032
     - -0.001
     - -0.393
     - 1.111
     - 1.106
     - 0.137
     - 0.147
   * - 29
     - -0.024
     - -0.000
     - 0.028
     - 1.213
     - 1.208
     - 0.075
     - 0.077
   * - 30
     - -0.015
     - -0.001
     - 0.017
     - 1.242
     - 1.237
     - 0.080
     - 0.061

Reciprocal fit: transistors mean 1.286 C, sigma 0.137 C, largest 1.559 C, 0 of 30 above 2 C and 28 above 1 C. Model mean 1.279 C, sigma 0.138 C, largest 1.555 C. Model less transistors: mean -0.007 C, sigma 0.004 C, correlation 1.000. The sigmas differ by +0.001 C against 0.050 C allowed: holds.

With the fixed curvature term: transistors mean 0.148 C, sigma 0.081 C, largest 0.344 C, 0 of 30 above 2 C and 0 above 1 C. Model mean 0.145 C, sigma 0.083 C, largest 0.339 C. Model less transistors: mean -0.003 C, sigma 0.013 C, correlation 0.987. The sigmas differ by +0.002 C against 0.050 C allowed: holds.

Sigma of the pair's delta VEB intercept: 0.001 mV.
Sigma of the delta VEB change intercept: 0.242 mV.
Sigma of the loop offset: 0.021 mV.

Chopped, draw of seed 2
-----------------------

Another 30 samples, from ``signoff sim ... --seed 2``. Run folder ``build/tempco_mismatch/tempco_chop_seed2``.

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
     - 0.013
     - -0.000
     - 0.327
     - 1.367
     - 1.362
     - 0.179
     - 0.164
   * - 2
     - -0.033
     - -0.001
     - -0.035
     - 1.273
     - 1.263
     - 0.102
     - 0.080
   * - 3
     - -0.023
     - -0.000
     - 0.082
     - 1.122
     - 1.117
     - 0.140
     - 0.124
   * - 4
     - -0.001
     - 0.000
     - -0.138
     - 1.083
     - 1.078
     - 0.161
     - 0.160
   * - 5
     - -0.015
     - -0.000
     - 0.107
     - 1.298
     - 1.287
     - 0.120
     - 0.108
   * - 6
     - -0.050
     - -0.001
     - 0.363
     - 1.435
     - 1.431
     - 0.229
     - 0.228
   * - 7
     - -0.003
     - 0.000
     - -0.197
     - 1.208
     - 1.202
     - 0.068
     - 0.077
   * - 8
     - -0.009
     - -0.002
     - -0.139
     - 1.211
     - 1.197
     - 0.064
     - 0.061
   * - 9
     - -0.003
     - -0.002
     - 0.023
     - 1.370
     - 1.365
     - 0.178
     - 0.178
   * - 10
     - 0.024
     - -0.001
     - 0.136
     - 1.444
     - 1.438
     - 0.228
     - 0.231
   * - 11
     - -0.049
     - -0.000
     - 0.086
     - 1.225
     - 1.221
     - 0.068
     - 0.060
   * - 12
     - -0.003
     - 0.000
     - 0.210
     - 1.205
     - 1.197
     - 0.078
     - 0.067
   * - 13
     - 0.025
     - -0.000
     - 0.026
     - 1.242
     - 1.234
     - 0.080
     - 0.072
   * - 14
     - -0.013
     - -0.000
     - -0.063
     - 1.128
     - 1.125
     - 0.135
     - 0.136
   * - 15
     - -0.045
     - -0.001
     - 0.017
     - 1.382
     - 1.382
     - 0.184
     - 0.213
   * - 16
     - -0.024
     - -0.000
     - 0.374
     - 1.498
     - 1.491
     - 0.283
     - 0.275
   * - 17
     - -0.030
     - -0.003
     - -0.064
     - 1.176
     - 1.167
     - 0.093
     - 0.106
   * - 18
     - -0.027
     - -0.000
     - 0.262
     - 1.512
     - 1.502
     - 0.296
     - 0.286
   * - 19
     - 0.004
     - -0.000
     - 0.082
     - 1.442
     - 1.438
     - 0.226
     - 0.225
   * - 20
     - 0.020
     - -0.000
     - -0.343
     - 1.398
     - 1.389
     - 0.187
     - 0.203
   * - 21
     - -0.019
     - -0.000
     - 0.128
     - 1.385
     - 1.378
     - 0.188
     - 0.185
   * - 22
     - -0.033
     - 0.000
     - -0.066
     - 1.187
     - 1.178
     - 0.087
     - 0.091
   * - 23
     - -0.003
     - -0.001
     - -0.120
     - 1.269
     - 1.263
     - 0.099
     - 0.106
   * - 24
     - 0.003
     - -0.002
     - 0.172
     - 1.465
     - 1.457
     - 0.249
     - 0.248
   * - 25
     - -0.048
     - 0.000
     - -0.015
     - 1.104
     - 1.099
     - 0.156
     - 0.149
   * - 26
     - 0.018
     - -0.000
     - 0.351
     - 1.503
     - 1.502
     - 0.288
     - 0.286
   * - 27
     - -0.055
     - 0.000
     - -0.366
     - 0.989
     - 0.992
     - 0.227
     - 0.234
   * - 28
     - -0.006
     - -0.001
     - 0.052
     - 1.527
     - 1.517
     - 0.311
     - 0.302
   * - 29
     - -0.027
     - -0.000
     - -0.055
     - 1.173
     - 1.172
     - 0.098
     - 0.092
   * - 30
     - -0.037
     - -0.003
     - 0.313
     - 1.269
     - 1.255
     - 0.101
     - 0.067

Reciprocal fit: transistors mean 1.296 C, sigma 0.146 C, largest 1.527 C, 0 of 30 above 2 C and 29 above 1 C. Model mean 1.290 C, sigma 0.146 C, largest 1.517 C. Model less transistors: mean -0.006 C, sigma 0.004 C, correlation 1.000. The sigmas differ by -0.001 C against 0.050 C allowed: holds.

With the fixed curvature term: transistors mean 0.163 C, sigma 0.076 C, largest 0.311 C, 0 of 30 above 2 C and 0 above 1 C. Model mean 0.160 C, sigma 0.078 C, largest 0.302 C. Model less transistors: mean -0.003 C, sigma 0.012 C, correlation 0.988. The sigmas differ by +0.002 C against 0.050 C allowed: holds.

Sigma of the pair's delta VEB intercept: 0.001 mV.
Sigma of the delta VEB change intercept: 0.195 mV.
Sigma of the loop offset: 0.023 mV.
