.. written by model/yield_record.py; do not edit

Temperature-error yield
=======================

Made by ``python model/yield_record.py --samples 500 --seed 1 --cores 2 --work /work/runs/model/yield --transistors /work/runs/model/tempco_mismatch/tempco --also /work/runs/model/tempco_mismatch/tempco_seed2`` with numpy's default generator at seed 1. Each of the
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
     - 0.3733 mV, 0.3491 mV
     - -0.0473 mV, -0.0452 mV
     - joint
   * - a(T), added
     - mirrors bench, mirrors.dat
     - 1.7052 %, 0.9531 %
     - -0.3645 %, -0.2072 %
     - joint
   * - m_p(T), added
     - mirrors bench, mirrors.dat
     - 1.6429 %, 0.9169 %
     - +0.0434 %, +0.0201 %
     - joint
   * - m_v(T), added
     - mirrors bench, mirrors.dat
     - 1.0554 %, 0.9220 %
     - -0.2535 %, -0.2581 %
     - joint
   * - vos_p(T), added
     - ota bench, ota_temp.dat
     - 0.5663 mV, 0.5081 mV
     - -0.0985 mV, -0.0979 mV
     - joint
   * - vos_v(T), added
     - ota bench, ota_temp.dat
     - 0.7156 mV, 0.6692 mV
     - -0.0901 mV, -0.0818 mV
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
     - 1.154 C, 0.527 C
   * - reciprocal fit: error at 1.98 V, mean and sigma
     - 1.186 C, 0.531 C
   * - reciprocal fit: worst of both, median, 90th and 99th percentile
     - 1.205 C, 1.831 C, 2.557 C
   * - reciprocal fit: worst of both, largest
     - 2.849 C
   * - reciprocal fit: parts within 2 C and within 1 C
     - 94.6 %, 36.6 %
   * - fixed curvature term: error at 1.62 V, mean and sigma
     - 0.461 C, 0.325 C
   * - fixed curvature term: error at 1.98 V, mean and sigma
     - 0.461 C, 0.324 C
   * - fixed curvature term: worst of both, median, 90th and 99th percentile
     - 0.435 C, 0.881 C, 1.565 C
   * - fixed curvature term: worst of both, largest
     - 1.807 C
   * - fixed curvature term: parts within 2 C and within 1 C
     - 100.0 %, 92.2 %

With the terms of each block drawn independently (no covariance between terms), the error at
1.62 V has a sigma of 0.556 C (reciprocal fit) and 0.336 C (fixed curvature term).

.. image:: yield_histogram.png

Model against the transistors
-----------------------------

The tempco bench on the 30 fixed-seed samples at slow and 1.62 V (extracted
core, run folder ``/work/runs/model/tempco_mismatch/tempco``) gives the transistors' sigma of the error. The model's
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
   * - /work/runs/model/tempco_mismatch/tempco, judged
     - reciprocal fit
     - 0.544 C
     - 0.527 C
     - -0.017 C (at most 0.109)
     - holds
   * - /work/runs/model/tempco_mismatch/tempco, judged
     - fixed curvature term
     - 0.310 C
     - 0.325 C
     - +0.015 C (at most 0.062)
     - holds
   * - /work/runs/model/tempco_mismatch/tempco_seed2, not judged
     - reciprocal fit
     - 0.705 C
     - 0.527 C
     - -0.178 C (at most 0.141)
     - does not hold
   * - /work/runs/model/tempco_mismatch/tempco_seed2, not judged
     - fixed curvature term
     - 0.425 C
     - 0.325 C
     - -0.100 C (at most 0.085)
     - does not hold
