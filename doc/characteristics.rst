.. written by doc/characteristics.py from the run: signoff run signoff/polar_gauge.toml, made by .ci/run on a fresh clone at b82f9fd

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
     - 2.519
     - 
     - uA
     - extracted core
   * - reference current
     - tt, 1.8 V, 27 C
     - 
     - 5.056
     - 
     - uA
     - extracted core
   * - reference current
     - every corner
     - 4.377
     - 5.056
     - 5.9
     - uA
     - extracted core
   * - PTAT current over absolute temperature
     - every corner
     - 6.925
     - 8.392
     - 10.18
     - nA/K
     - extracted core
   * - supply power
     - tt, 1.8 V, 27 C
     - 
     - 65.06
     - 
     - uW
     - extracted core
   * - reference drift, box method, -40 to 125 C
     - every corner
     - 76.48
     - 79.01
     - 81.59
     - ppm/C
     - extracted core
   * - temperature error, reciprocal two-point fit
     - every corner, 1.62 and 1.98 V
     - 1.149
     - 1.189
     - 1.228
     - C
     - extracted core
   * - reference mismatch, sigma over mean
     - slow, 30 samples
     - 
     - 
     - 1.115
     - %
     - extracted core
   * - reference change from 1.62 to 1.98 V
     - every corner's process and temperature
     - 0.004392
     - 0.02378
     - 0.02858
     - %
     - extracted core
   * - test-pin current against its own output
     - TEST at 0.3 to 1.0 V, every corner
     - 0.03772
     - 0.06987
     - 0.2111
     - %
     - extracted core
   * - ptat loop offset, systematic
     - every corner
     - 0.04885
     - 0.06707
     - 0.1019
     - mV
     - extracted core
   * - ptat loop op-amp offset, sigma
     - slow, 30 samples
     - 
     - 
     - 0.568
     - mV
     - extracted core
   * - phase margin, ptat loop
     - every corner
     - 63.6
     - 67.24
     - 70.52
     - deg
     - extracted core
   * - phase margin, veb loop
     - every corner
     - 69.97
     - 77.16
     - 87.18
     - deg
     - extracted core
   * - model ratio against the transistors
     - every corner, -40 to 125 C
     - 0.004618
     - 0.009343
     - 0.03503
     - %
     - model against extracted core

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
     - 2.733e-09
     - 
     - 0.003956
     - %
     - extracted core
   * - start-up path current once settled
     - slow, -40 and 125 C, both ramps, 30 samples
     - 0.1582
     - 
     - 3.352
     - nA
     - extracted core
   * - final reference current after power-up
     - slow, -40 and 125 C, both ramps, 30 samples
     - 4.299
     - 
     - 4.519
     - uA
     - extracted core
   * - least reference current after the kick, of final
     - slow, -40 and 125 C, both ramps, 30 samples
     - 82.21
     - 
     - 97.73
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
     - 0.001251
     - 
     - 0.001608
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
     - 0.001744
     - 
     - 0.002027
     - V
     - extracted core, controller in d_cosim
   * - PTAT current on TEST against its own pin
     - slow, -40 and 125 C
     - 0.003537
     - 
     - 0.005895
     - %
     - extracted core, controller in d_cosim
   * - reference current on TEST against its own pin
     - slow, -40 and 125 C
     - 0.005374
     - 
     - 0.02299
     - %
     - extracted core, controller in d_cosim
   * - output current in the hold mode
     - slow, -40 and 125 C
     - 0.004445
     - 
     - 1.274
     - nA
     - extracted core, controller in d_cosim
   * - settling error from 20 us after the release word
     - slow, -40 and 125 C
     - 0.0004064
     - 
     - 0.004227
     - %
     - extracted core, controller in d_cosim
   * - lowest TM_REF through the release
     - slow, -40 and 125 C
     - 1.62
     - 
     - 1.62
     - V
     - extracted core, controller in d_cosim
