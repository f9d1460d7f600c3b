.. written by model/yield_record.py; do not edit

Temperature-error yield
=======================

Made by ``make yield`` with numpy's default generator at seed 1. Each of the
500 samples is the model fitted by the model bench at the slow corner (ss, -40 C,
passives high, extracted core) at 1.62 V and at 1.98 V, with the draws below added to the
fitted parameters. The same draws serve both supplies of a sample. Each sample gets the
reciprocal two-point fit at -40 and 125 C at each supply, and its worst error is the larger
of the two over 14 temperatures from -40 to 125 C.

Draws
-----

Each spread is the sample sigma of a 30-sample run of one block at slow
(``signoff sim ... --corner slow --samples 30``), drawn as a normal distribution.

.. list-table::
   :header-rows: 1

   * - model parameter
     - block run
     - sigma
   * - vos_p0, added
     - ota bench, vos_p_mv
     - 0.5680 mV
   * - vos_v0, added
     - ota bench, vos_v_mv
     - 0.7191 mV
   * - r2_0, scaled
     - pg_res bench, r2_r1
     - 0.2113 %
   * - veb0, added
     - pg_pnp_array bench, veb_q3_mv
     - 0.0849 mV
   * - n_f, scaled
     - pg_pnp_array bench, dveb_mv
     - 0.2302 %

The mirror weights a, m_p and m_v are not drawn. A change in a adds a constant to the
ratio and a change in m_p or m_v scales a term of it, and the two-point fit removes both
exactly. The project has no 30-sample run of pg_mirrors alone.

Result
------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - worst error, median
     - 1.218 C
   * - worst error, 90th percentile
     - 1.451 C
   * - worst error, 99th percentile
     - 1.705 C
   * - worst error, largest
     - 1.920 C
   * - worst error, least
     - 0.563 C
   * - error at 1.62 V, mean and sigma
     - 1.174 C, 0.214 C
   * - error at 1.98 V, mean and sigma
     - 1.207 C, 0.214 C
   * - parts within 2 C
     - 100.0 %
   * - parts within 1 C
     - 16.0 %

.. image:: yield_histogram.png
