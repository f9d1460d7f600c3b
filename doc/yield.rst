.. written by model/yield_record.py; do not edit

Temperature-error yield
=======================

Made by ``make yield`` with numpy's default generator at seed 1. Each of the
500 samples is the model fitted by the model bench at the slow corner (ss, -40 C,
passives high, extracted core) at 1.62 V and at 1.98 V, with the draws below added to the
fitted parameters. The same draws serve both supplies of a sample. Each sample is read at
14 temperatures from -40 to 125 C through the reciprocal two-point fit at -40 and
125 C, and through the same fit less the readout's fixed curvature term, and its worst error
is the larger of the two supplies.

Draws
-----

Every spread comes from a 30-sample run of one block at slow
(``signoff sim ... --corner slow --samples 30``). The one-temperature runs give a
normal draw of a constant. The runs over temperature give, for each sample, a quadratic in
dT through each term, and the draw is a multivariate normal of the coefficients with the
samples' mean deviation from the same bench without mismatch and their covariance. The terms
of one block are drawn together, since v_12, a and m_p share Mp2; the blocks are drawn
independently. The columns give the spread and the mean deviation at -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - model term
     - block run
     - sigma at -40, 125 C
     - mean deviation
     - draw
   * - R2/R1, scaled
     - pg_res bench, r2_r1
     - 0.2113 %
     - -
     - -
   * - VEB0, added
     - pg_pnp_array bench, veb_q3_mv
     - 0.0849 mV
     - -
     - -
   * - n_f, scaled
     - pg_pnp_array bench, dveb_mv
     - 0.2302 %
     - -
     - -
   * - v_12(T), added
     - mirrors bench, mirrors.dat
     - 0.1347 mV, 0.1212 mV
     - -0.0183 mV, -0.0167 mV
     - joint
   * - a(T), added
     - mirrors bench, mirrors.dat
     - 0.6276 %, 0.3377 %
     - -0.1371 %, -0.0742 %
     - joint
   * - m_p(T), added
     - mirrors bench, mirrors.dat
     - 0.6028 %, 0.3242 %
     - +0.0110 %, +0.0052 %
     - joint
   * - m_v(T), added
     - mirrors bench, mirrors.dat
     - 0.3875 %, 0.3230 %
     - -0.1038 %, -0.0921 %
     - joint
   * - vos_p(T), added
     - ota bench, ota_temp.dat
     - 0.4050 mV, 0.3621 mV
     - -0.0712 mV, -0.0703 mV
     - joint
   * - vos_v(T), added
     - ota bench, ota_temp.dat
     - 0.7255 mV, 0.6814 mV
     - -0.1126 mV, -0.1087 mV
     - joint

A constant current ratio of the pair adds a delta VEB proportional to T, and a constant
change of a, m_p, m_v or R2/R1 an affine change of the ratio; the two-point fit removes
both. Only the parts of these terms that change with temperature otherwise reach the error.

Result
------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - reciprocal fit: error at 1.62 V, mean and sigma
     - 1.231 C, 0.314 C
   * - reciprocal fit: error at 1.98 V, mean and sigma
     - 1.243 C, 0.314 C
   * - reciprocal fit: worst of both, median, 90th and 99th percentile
     - 1.239 C, 1.638 C, 1.953 C
   * - reciprocal fit: worst of both, largest
     - 2.415 C
   * - reciprocal fit: parts within 2 C and within 1 C
     - 99.4 %, 23.0 %
   * - fixed curvature term: error at 1.62 V, mean and sigma
     - 0.278 C, 0.179 C
   * - fixed curvature term: error at 1.98 V, mean and sigma
     - 0.279 C, 0.179 C
   * - fixed curvature term: worst of both, median, 90th and 99th percentile
     - 0.249 C, 0.531 C, 0.777 C
   * - fixed curvature term: worst of both, largest
     - 1.204 C
   * - fixed curvature term: parts within 2 C and within 1 C
     - 100.0 %, 99.8 %

With the terms of each block drawn independently (no covariance between terms), the error at
1.62 V has a sigma of 0.311 C (reciprocal fit) and 0.176 C (fixed curvature term).

.. image:: yield_histogram.png

Model against the transistors
-----------------------------

The tempco bench on the 30 fixed-seed samples at slow and 1.62 V (extracted
core, run folder ``build/tempco_mismatch/tempco``) gives the transistors' sigma of the error. The model's
sigma at 1.62 V must lie within 20 % of it, or within 0.05 C where the transistors' sigma is below 0.25 C. The record is
judged on that draw. Further draws of the same bench, listed by run folder, show how far the
sigma of 30 samples moves from one draw to the next.

.. list-table::
   :header-rows: 1

   * - transistor run
     - readout
     - transistors
     - model
     - model less transistors
     - comparison
   * - build/tempco_mismatch/tempco, judged
     - reciprocal fit
     - 0.340 C
     - 0.314 C
     - -0.026 C (at most 0.068)
     - holds
   * - build/tempco_mismatch/tempco, judged
     - fixed curvature term
     - 0.181 C
     - 0.179 C
     - -0.002 C (at most 0.050)
     - holds
   * - build/tempco_mismatch/tempco_seed2, not judged
     - reciprocal fit
     - 0.392 C
     - 0.314 C
     - -0.077 C (at most 0.078)
     - holds
   * - build/tempco_mismatch/tempco_seed2, not judged
     - fixed curvature term
     - 0.221 C
     - 0.179 C
     - -0.043 C (at most 0.050)
     - holds
