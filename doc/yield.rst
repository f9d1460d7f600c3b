.. written by model/yield_record.py; do not edit

Temperature-error yield
=======================

Made by ``make yield`` with numpy's default generator at seed 1. Each of the
500 samples is the model fitted at the slow corner (ss, -40 C, passives high,
extracted core) at 1.62 V and at 1.98 V, with the draws below added to the fitted parameters. The static
mode takes its parameters from the model bench, and the chopped mode from the model_chop bench, which
runs the whole circuit with CHOP at 50 kHz and fits vos_p and v_12 to the loop's averages over whole
periods and a and m_p against the mean of Mp1 and Mp2. The same draws serve both supplies of a sample.
Each sample is read through the reciprocal two-point fit at -40 and 125 C, and through the same fit
less the readout's fixed curvature term, at the temperatures of the transistor bench that it is judged
against: 14 from -40 to 125 C in static mode, and the chopped tempco bench's five
(-40, 0, 42.5, 85, 125 C) in chopped mode. A part's worst error is the larger
of its two supplies.

Draws
-----

Every spread comes from a 30-sample run at slow (``signoff sim ... --corner slow --samples 30``).
The one-temperature block runs give a normal draw of a constant, the same in both modes. The runs over
temperature give, for each sample, a quadratic in dT through each term, and the draw is a multivariate
normal of the coefficients with the samples' mean deviation from the same bench without mismatch and
their covariance. The terms of one run are drawn together and the runs independently. In chopped mode
vos_p and v_12 come from the chopped loop itself: the tempco_chop_budget bench of
``model/budget.toml`` at 1.62 V, V(B) - V(A) and V(A) - V(EB) averaged over whole periods. The change of
the second from the nominal run holds the pnp array's own mismatch beside the pair's residue, because
chopping leaves the pnps. Its part that is not proportional to T reaches the error, and its gain, drawn
once more in n_f, is removed by the fit. The columns give the spread and the mean deviation at -40 and
125 C.

.. list-table::
   :header-rows: 1

   * - model term
     - run
     - sigma at -40, 125 C
     - mean deviation
   * - R2/R1, scaled
     - pg_res bench, r2_r1
     - 0.2113 %
     - -
   * - VEB0, added
     - pg_pnp_array bench, veb_q3_mv
     - 0.0950 mV
     - -
   * - n_f, scaled
     - pg_pnp_array bench, dveb_mv
     - 0.1455 %
     - -
   * - static: v_12(T), added
     - mirrors bench, mirrors.dat
     - 0.1347 mV, 0.1212 mV
     - -0.0182 mV, -0.0166 mV
   * - static: a(T), added
     - mirrors bench, mirrors.dat
     - 0.6276 %, 0.3377 %
     - -0.1371 %, -0.0743 %
   * - static: m_p(T), added
     - mirrors bench, mirrors.dat
     - 0.6028 %, 0.3242 %
     - +0.0109 %, +0.0052 %
   * - static: m_v(T), added
     - mirrors bench, mirrors.dat
     - 0.3875 %, 0.3229 %
     - -0.1038 %, -0.0921 %
   * - static: vos_p(T), added
     - ota bench, ota_temp.dat
     - 0.2498 mV, 0.2513 mV
     - -0.0032 mV, -0.0043 mV
   * - static: vos_v(T), added
     - ota bench, ota_temp.dat
     - 0.7397 mV, 0.6977 mV
     - +0.0367 mV, +0.0309 mV
   * - chopped: a(T), added
     - mirrors bench, a and m_p against the pair's mean, mirrors.dat
     - 0.5545 %, 0.2986 %
     - -0.0908 %, -0.0488 %
   * - chopped: m_p(T), added
     - mirrors bench, a and m_p against the pair's mean, mirrors.dat
     - 0.4855 %, 0.2615 %
     - +0.0549 %, +0.0294 %
   * - chopped: m_v(T), added
     - mirrors bench, a and m_p against the pair's mean, mirrors.dat
     - 0.3875 %, 0.3229 %
     - -0.1038 %, -0.0921 %
   * - chopped: vos_v(T), added
     - ota bench, ota_temp.dat
     - 0.7397 mV, 0.6977 mV
     - +0.0367 mV, +0.0309 mV
   * - chopped: vos_p(T), added
     - chopped tempco_chop_budget bench, whole-period averages, tempco_chop_budget.dat
     - 0.0244 mV, 0.0194 mV
     - -0.0005 mV, -0.0004 mV
   * - chopped: v_12(T), added
     - chopped tempco_chop_budget bench, whole-period averages, tempco_chop_budget.dat
     - 0.0614 mV, 0.1008 mV
     - +0.0056 mV, -0.0072 mV

In the chopped loop run the change of V(A) - V(EB) has an intercept at 0 K of 0.242 mV
sigma, of which the pair's own share (VT ln(I(Mp1)/I(Mp2)) with the sign of the state, averaged) is
0.0006 mV. The rest is the pnp array's, which static mode draws only as the constant
scale of n_f, so the static yield lacks that term.

A constant current ratio of the pair adds a delta VEB proportional to T, and a constant
change of a, m_p, m_v or R2/R1 an affine change of the ratio; the two-point fit removes
both. Only the parts of these terms that change with temperature otherwise reach the error.

Result
------

.. list-table::
   :header-rows: 1

   * - mode
     - readout
     - figure
     - value
   * - static
     - reciprocal fit
     - error at 1.62 V, mean and sigma
     - 1.259 C, 0.220 C
   * - static
     - reciprocal fit
     - error at 1.98 V, mean and sigma
     - 1.279 C, 0.220 C
   * - static
     - reciprocal fit
     - worst of both, median, 90th and 99th percentile
     - 1.282 C, 1.563 C, 1.799 C
   * - static
     - reciprocal fit
     - worst of both, largest
     - 1.926 C
   * - static
     - reciprocal fit
     - parts within 2 C and within 1 C
     - 100.0 %, 9.8 %
   * - static
     - fixed curvature term
     - error at 1.62 V, mean and sigma
     - 0.212 C, 0.122 C
   * - static
     - fixed curvature term
     - error at 1.98 V, mean and sigma
     - 0.214 C, 0.125 C
   * - static
     - fixed curvature term
     - worst of both, median, 90th and 99th percentile
     - 0.194 C, 0.399 C, 0.614 C
   * - static
     - fixed curvature term
     - worst of both, largest
     - 0.715 C
   * - static
     - fixed curvature term
     - parts within 2 C and within 1 C
     - 100.0 %, 100.0 %
   * - chopped
     - reciprocal fit
     - error at 1.62 V, mean and sigma
     - 1.290 C, 0.157 C
   * - chopped
     - reciprocal fit
     - error at 1.98 V, mean and sigma
     - 1.314 C, 0.157 C
   * - chopped
     - reciprocal fit
     - worst of both, median, 90th and 99th percentile
     - 1.310 C, 1.529 C, 1.644 C
   * - chopped
     - reciprocal fit
     - worst of both, largest
     - 1.767 C
   * - chopped
     - reciprocal fit
     - parts within 2 C and within 1 C
     - 100.0 %, 1.8 %
   * - chopped
     - fixed curvature term
     - error at 1.62 V, mean and sigma
     - 0.167 C, 0.088 C
   * - chopped
     - fixed curvature term
     - error at 1.98 V, mean and sigma
     - 0.174 C, 0.095 C
   * - chopped
     - fixed curvature term
     - worst of both, median, 90th and 99th percentile
     - 0.156 C, 0.317 C, 0.429 C
   * - chopped
     - fixed curvature term
     - worst of both, largest
     - 0.552 C
   * - chopped
     - fixed curvature term
     - parts within 2 C and within 1 C
     - 100.0 %, 100.0 %

With the terms of each run drawn independently (no covariance between terms), the error at 1.62 V has
a sigma of 0.221 C (reciprocal fit) and 0.129 C (fixed curvature term) in static mode, and
0.157 C and 0.088 C in chopped mode. Read at the static bench's
14 temperatures instead of five, the chopped sigma at 1.62 V is 0.158 C and 0.097 C, and the largest error 1.757 C and 0.553 C.

.. image:: yield_histogram.png

Model against the transistors
-----------------------------

The transistors' sigma of the error comes from the 30 fixed-seed samples at slow and
1.62 V of the error budget's configuration (``model/budget.toml``: pg_mirrors a schematic, the
rest of the core extracted), through the tempco_budget bench in static mode and the tempco_chop_budget
bench in chopped mode. The model's sigma at 1.62 V must lie within 20 % of it, or within 0.05 C where the transistors' sigma is below
0.25 C, and a spread of zero on either side fails. The record is judged on the fixed-seed
draw. The chopped draws of vos_p and v_12 come from that same run. Further draws of the same benches,
listed by run folder, show how far the sigma of 30 samples moves from one draw to the next.

.. list-table::
   :header-rows: 1

   * - mode
     - transistor run
     - readout
     - transistors
     - model
     - model less transistors
     - comparison
   * - static
     - build/tempco_mismatch/tempco, judged
     - reciprocal fit
     - 0.184 C
     - 0.220 C
     - +0.036 C (at most 0.050)
     - holds
   * - static
     - build/tempco_mismatch/tempco, judged
     - fixed curvature term
     - 0.092 C
     - 0.122 C
     - +0.030 C (at most 0.050)
     - holds
   * - static
     - build/tempco_mismatch/tempco_seed2, not judged
     - reciprocal fit
     - 0.214 C
     - 0.220 C
     - +0.006 C (at most 0.050)
     - holds
   * - static
     - build/tempco_mismatch/tempco_seed2, not judged
     - fixed curvature term
     - 0.117 C
     - 0.122 C
     - +0.005 C (at most 0.050)
     - holds
   * - chopped
     - build/tempco_mismatch/tempco_chop, judged
     - reciprocal fit
     - 0.137 C
     - 0.157 C
     - +0.019 C (at most 0.050)
     - holds
   * - chopped
     - build/tempco_mismatch/tempco_chop, judged
     - fixed curvature term
     - 0.081 C
     - 0.088 C
     - +0.007 C (at most 0.050)
     - holds
   * - chopped
     - build/tempco_mismatch/tempco_chop_seed2, not judged
     - reciprocal fit
     - 0.146 C
     - 0.157 C
     - +0.010 C (at most 0.050)
     - holds
   * - chopped
     - build/tempco_mismatch/tempco_chop_seed2, not judged
     - fixed curvature term
     - 0.076 C
     - 0.088 C
     - +0.012 C (at most 0.050)
     - holds
