.. written by doc/characteristics.py from the run: signoff run signoff/polar_gauge.toml, made by .ci/run on a fresh clone at 0e7d13f

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - PTAT current
     - tt, 1.8 V, 27 C
     - 
     - 2.515
     - 
     - uA
     - extracted core
   * - reference current
     - tt, 1.8 V, 27 C
     - 
     - 5.051
     - 
     - uA
     - extracted core
   * - reference current
     - every corner
     - 4.371
     - 5.051
     - 5.891
     - uA
     - extracted core
   * - PTAT current over absolute temperature
     - every corner
     - 6.912
     - 8.378
     - 10.16
     - nA/K
     - extracted core
   * - supply power
     - tt, 1.8 V, 27 C
     - 
     - 65.2
     - 
     - uW
     - extracted core
   * - reference drift, box method, -40 to 125 C
     - every corner
     - 77.07
     - 77.96
     - 79.15
     - ppm/C
     - extracted core
   * - temperature error, reciprocal two-point fit
     - every corner, 1.62 and 1.98 V
     - 1.218
     - 1.27
     - 1.316
     - C
     - extracted core
   * - temperature error, with the fixed curvature term
     - every corner, 1.62 and 1.98 V
     - 0.06707
     - 0.0922
     - 0.1252
     - C
     - extracted core
   * - reference mismatch, sigma over mean
     - slow, 30 samples
     - 
     - 
     - 0.4936
     - %
     - extracted core
   * - reference change from 1.62 to 1.98 V
     - every corner's process and temperature
     - 0.02439
     - 0.02466
     - 0.02883
     - %
     - extracted core
   * - test-pin current against its own output
     - TEST at 0.3 to 1.0 V, every corner
     - 0.01203
     - 0.01598
     - 0.04475
     - %
     - extracted core
   * - ptat loop offset, systematic
     - every corner
     - 0.002356
     - 0.03042
     - 0.07317
     - mV
     - extracted core
   * - ptat loop op-amp offset, sigma
     - slow, 30 samples
     - 
     - 
     - 0.2458
     - mV
     - extracted core
   * - phase margin, ptat loop
     - every corner
     - 64.27
     - 71.83
     - 79.84
     - deg
     - extracted core
   * - phase margin, veb loop
     - every corner
     - 68.92
     - 77.63
     - 87.64
     - deg
     - extracted core
   * - model ratio against the transistors
     - every corner, -40 to 125 C
     - 0.001091
     - 0.001471
     - 0.007783
     - %
     - model against extracted core

Temperature error over mismatch
-------------------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - temperature error, reciprocal two-point fit
     - tt and slow, 1.62 V, 30 samples
     - 0.8547
     - 1.27
     - 1.68
     - C
     - extracted core
   * - temperature error, sigma over the samples
     - tt and slow, 1.62 V, 30 samples
     - 0.1911
     - 0.1911
     - 0.2075
     - C
     - extracted core
   * - temperature error, with the fixed curvature term
     - slow, 1.62 V, 30 samples
     - 0.06307
     - 
     - 0.4703
     - C
     - extracted core

Start-up
--------

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - settling error from 20 us after the ramp
     - slow, -40 and 125 C, 10 us and 1 ms, 30 samples
     - 2.845e-08
     - 
     - 0.1499
     - %
     - extracted core
   * - start-up path current once settled
     - slow, -40 and 125 C, both ramps, 30 samples
     - 0.158
     - 
     - 3.354
     - nA
     - extracted core
   * - final reference current after power-up
     - slow, -40 and 125 C, both ramps, 30 samples
     - 4.389
     - 
     - 4.476
     - uA
     - extracted core
   * - least reference current after the kick, of final
     - slow, -40 and 125 C, both ramps, 30 samples
     - 77.59
     - 
     - 97.08
     - %
     - extracted core
   * - power-on trip level
     - tt, slow and fast, 200 us ramp, -40 and 125 C, 30 samples
     - 1.374
     - 1.398
     - 1.429
     - V
     - extracted core
   * - power-up kick
     - tt, -40 and 125 C, 30 samples
     - 3.154
     - 3.34
     - 3.533
     - us
     - extracted core
   * - kick after the release of RST
     - tt, -40 and 125 C, 30 samples
     - 3.138
     - 3.321
     - 3.521
     - us
     - extracted core
   * - pg_por supply current after the pulse
     - every corner, -40 and 125 C
     - 0.1459
     - 1.31
     - 3.108
     - nA
     - extracted core
   * - settling error 20 us after the release of RST
     - slow, -40 and 125 C, after a 100 ms hold
     - 0.02138
     - 
     - 0.09298
     - %
     - extracted core

Test mode
---------

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - failures of the controller's self-checking bench
     - every case
     - 
     - 
     - 0
     - 
     - RTL, Icarus
   * - outputs unknown after reset
     - every case
     - 
     - 
     - 0
     - 
     - RTL, Icarus
   * - setup slack, 100 ns TCK, 5 % derate
     - worse of ss 100 C 1.60 V and ff -40 C 1.95 V
     - 75.81
     - 
     - 
     - ns
     - routed netlist, OpenSTA in the flow
   * - hold slack, 5 % derate
     - worse of ss 100 C 1.60 V and ff -40 C 1.95 V
     - 0.1158
     - 
     - 
     - ns
     - routed netlist, OpenSTA in the flow
   * - routing violations
     - after detailed routing
     - 
     - 
     - 0
     - 
     - routed netlist, OpenSTA in the flow
   * - RST during power-up with TRST_N high
     - slow, -40 and 125 C
     - 0.001745
     - 
     - 0.002028
     - V
     - extracted core, controller in d_cosim
   * - PTAT current on TEST against its own pin
     - slow, -40 and 125 C
     - 3.581e-05
     - 
     - 0.001181
     - %
     - extracted core, controller in d_cosim
   * - reference current on TEST against its own pin
     - slow, -40 and 125 C
     - 0.0009235
     - 
     - 0.004319
     - %
     - extracted core, controller in d_cosim
   * - output current in the hold mode
     - slow, -40 and 125 C
     - 0.004486
     - 
     - 0.3464
     - nA
     - extracted core, controller in d_cosim
   * - settling error from 20 us after the release word
     - slow, -40 and 125 C
     - 0.002759
     - 
     - 0.04865
     - %
     - extracted core, controller in d_cosim
   * - lowest TM_REF through the release
     - slow, -40 and 125 C
     - 1.62
     - 
     - 1.62
     - V
     - extracted core, controller in d_cosim
