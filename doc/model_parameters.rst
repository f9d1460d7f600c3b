.. written by doc/characteristics.py from the run: signoff run signoff/polar_gauge.toml, made by .ci/run on a fresh clone at b82f9fd

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - tt
     - slow
     - fast
   * - VG0, extrapolated bandgap of VEB3
     - V
     - 1.1013
     - 1.1021
     - 1.1006
   * - VEB0, VEB3 at 300.15 K
     - V
     - 0.7038
     - 0.70476
     - 0.70295
   * - eta, curvature of VEB3
     - 
     - 6.0748
     - 6.0693
     - 6.0764
   * - n_f at 300.15 K
     - 
     - 1.0127
     - 1.0129
     - 1.0127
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
     - 0.066909
     - 0.053137
     - 0.081381
   * - vos_v at 300.15 K
     - mV
     - 1.4367
     - 1.4284
     - 1.4767
   * - a at 300.15 K
     - 
     - 1.0496
     - 1.0498
     - 1.0494
   * - m_p at 300.15 K
     - 
     - 1.0001
     - 1.0002
     - 1.0001
   * - m_v at 300.15 K
     - 
     - 1.0003
     - 1.0002
     - 1.0006
