.. written by doc/characteristics.py from the run: signoff run signoff/polar_gauge.toml, made by .ci/run on a fresh clone of commit dbdf2e9

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - tt
     - slow
     - fast
   * - VG0, extrapolated bandgap of VEB3
     - V
     - 1.1012
     - 1.102
     - 1.1005
   * - VEB0, VEB3 at 300.15 K
     - V
     - 0.70376
     - 0.70472
     - 0.70291
   * - eta, curvature of VEB3
     - 
     - 6.0812
     - 6.0743
     - 6.0846
   * - n_f at 300.15 K
     - 
     - 1.012
     - 1.0123
     - 1.0116
   * - R1 at 300.15 K
     - kOhm
     - 21.655
     - 24.451
     - 18.622
   * - R2 at 300.15 K
     - kOhm
     - 292.34
     - 330.09
     - 251.39
   * - tc1 of both resistors
     - ppm/K
     - 486.74
     - 486.96
     - 486.23
   * - tc2 of both resistors
     - ppm/K2
     - 1.172
     - 1.1725
     - 1.1708
   * - vos_p at 300.15 K
     - mV
     - 0.030358
     - -0.0099038
     - 0.070947
   * - vos_v at 300.15 K
     - mV
     - 1.0869
     - 1.0701
     - 1.1297
   * - a at 300.15 K
     - 
     - 1.0499
     - 1.05
     - 1.0498
   * - m_p at 300.15 K
     - 
     - 1
     - 1
     - 1
   * - m_v at 300.15 K
     - 
     - 1.0001
     - 1
     - 1.0002
