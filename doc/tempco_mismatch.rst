.. written by model/tempco_mismatch.py; do not edit

Temperature error over mismatch: transistors against the model
==============================================================

Made by ``make tempco-mismatch``. The tempco bench ran on the 30 fixed-seed mismatch samples of
the slow corner at 1.62 V (ngspice seed = sample number, extracted core), and each
sample's error after the reciprocal two-point fit is set beside the model's for the same
op-amp offset. The model is the one the model bench fits at slow, with its vos_p(T)
replaced by a quadratic through the sample's own V(B) - V(A) over temperature.

The last model column also adds the sample's change of delta VEB (V(A) - V(EB)) from the
nominal run, less its part proportional to absolute temperature, which the two-point fit
removes. What is left comes from the Q1 and Q2 branch (their mirror devices and the pnps),
is nearly constant over temperature, and acts on the fit like an offset. Its mean over
temperature is listed as the delta VEB intercept.

.. list-table::
   :header-rows: 1

   * - sample
     - V(B) - V(A) at -40 C, mV
     - at 125 C, mV
     - delta VEB intercept, mV
     - transistors, C
     - model, C
     - model with the intercept, C
   * - 1
     - -0.086
     - -0.173
     - 0.322
     - 1.453
     - 1.251
     - 1.380
   * - 2
     - 0.640
     - 0.630
     - 0.493
     - 1.733
     - 1.443
     - 1.692
   * - 3
     - -0.062
     - -0.055
     - -0.293
     - 0.468
     - 1.133
     - 0.962
   * - 4
     - 0.187
     - 0.067
     - 0.110
     - 1.258
     - 1.411
     - 1.502
   * - 5
     - -0.990
     - -0.901
     - 0.514
     - 0.559
     - 0.606
     - 0.820
   * - 6
     - -0.472
     - -0.412
     - -0.074
     - 0.378
     - 0.876
     - 0.805
   * - 7
     - 0.704
     - 0.594
     - -1.124
     - 1.157
     - 1.614
     - 1.171
   * - 8
     - 1.055
     - 0.960
     - 1.490
     - 2.559
     - 1.739
     - 2.262
   * - 9
     - -0.527
     - -0.435
     - 0.006
     - 0.502
     - 0.810
     - 0.845
   * - 10
     - 1.363
     - 1.263
     - -0.388
     - 1.279
     - 1.871
     - 1.699
   * - 11
     - -0.858
     - -0.754
     - -0.976
     - 0.170
     - 0.652
     - 0.315
   * - 12
     - -0.183
     - -0.228
     - 0.593
     - 1.297
     - 1.149
     - 1.328
   * - 13
     - -1.049
     - -0.899
     - 0.249
     - 0.982
     - 0.500
     - 0.665
   * - 14
     - -0.150
     - -0.114
     - -0.977
     - 0.680
     - 1.050
     - 0.712
   * - 15
     - 0.087
     - -0.019
     - -0.148
     - 0.761
     - 1.353
     - 1.309
   * - 16
     - 0.107
     - 0.083
     - -0.118
     - 0.986
     - 1.247
     - 1.301
   * - 17
     - -1.016
     - -0.936
     - 0.082
     - 0.569
     - 0.614
     - 0.634
   * - 18
     - -0.216
     - -0.135
     - -0.166
     - 0.722
     - 0.960
     - 0.862
   * - 19
     - -0.475
     - -0.420
     - -0.401
     - 0.714
     - 0.882
     - 0.762
   * - 20
     - 0.194
     - 0.200
     - 0.102
     - 1.646
     - 1.239
     - 1.291
   * - 21
     - -0.000
     - 0.025
     - 0.272
     - 0.817
     - 1.129
     - 1.237
   * - 22
     - 0.506
     - 0.462
     - 0.725
     - 1.183
     - 1.440
     - 1.681
   * - 23
     - 0.253
     - 0.230
     - 0.052
     - 0.599
     - 1.304
     - 1.322
   * - 24
     - 0.136
     - 0.089
     - 0.542
     - 1.593
     - 1.290
     - 1.464
   * - 25
     - 0.364
     - 0.415
     - 0.137
     - 1.490
     - 1.252
     - 1.299
   * - 26
     - 0.441
     - 0.326
     - -0.559
     - 1.487
     - 1.516
     - 1.283
   * - 27
     - 0.198
     - 0.136
     - 0.496
     - 1.736
     - 1.339
     - 1.494
   * - 28
     - -0.669
     - -0.584
     - 0.021
     - 0.721
     - 0.754
     - 0.737
   * - 29
     - -0.424
     - -0.375
     - 0.532
     - 1.487
     - 0.914
     - 1.117
   * - 30
     - 0.692
     - 0.623
     - 0.689
     - 1.880
     - 1.553
     - 1.825

Transistors: mean 1.095 C, sigma 0.544 C, largest 2.559 C, 1 of 30 above 2 C.
Model: mean 1.163 C, sigma 0.350 C, largest 1.871 C.
Model less transistors: mean +0.068 C, sigma 0.404 C, correlation 0.670.
Delta VEB intercept: sigma 0.557 mV. Model with it less transistors: mean +0.097 C, sigma 0.298 C, correlation 0.838.
