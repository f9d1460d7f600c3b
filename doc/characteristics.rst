.. written by doc/characteristics.py from the run: signoff run signoff/polar_gauge.toml, made by .ci/run on a fresh clone of commit dbdf2e9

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
     - 6.913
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
     - 77.04
     - 77.96
     - 79.15
     - ppm/C
     - extracted core
   * - temperature error, reciprocal two-point fit
     - every corner, 1.62 and 1.98 V
     - 1.221
     - 1.273
     - 1.319
     - C
     - extracted core
   * - temperature error, with the fixed curvature term
     - every corner, 1.62 and 1.98 V
     - 0.06848
     - 0.09593
     - 0.1294
     - C
     - extracted core
   * - reference mismatch, sigma over mean
     - slow, 30 samples
     - 
     - 
     - 0.5198
     - %
     - extracted core
   * - reference change from 1.62 to 1.98 V
     - every corner's process and temperature
     - 0.02396
     - 0.02455
     - 0.02874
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
     - 0.002357
     - 0.03042
     - 0.07318
     - mV
     - extracted core
   * - ptat loop op-amp offset, sigma
     - slow, 30 samples
     - 
     - 
     - 0.2502
     - mV
     - extracted core
   * - phase margin, ptat loop
     - every corner
     - 63.69
     - 94.07
     - 99
     - deg
     - extracted core
   * - phase margin, veb loop
     - every corner
     - 68.93
     - 77.64
     - 87.65
     - deg
     - extracted core
   * - model ratio against the transistors
     - every corner, -40 to 125 C
     - 0.001277
     - 0.001345
     - 0.007915
     - %
     - model against extracted core
   * - chopped model ratio against the chopped transistors
     - tt, -40 to 125 C
     - 
     - 0.002787
     - 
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
     - 0.8957
     - 1.291
     - 1.648
     - C
     - extracted core
   * - temperature error, sigma over the samples
     - tt and slow, 1.62 V, 30 samples
     - 0.2082
     - 0.2082
     - 0.2235
     - C
     - extracted core
   * - temperature error, with the fixed curvature term
     - slow, 1.62 V, 30 samples
     - 0.06487
     - 
     - 0.4384
     - C
     - extracted core

Chopped mode
------------

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - reference current, CHOP at 50 kHz
     - every corner, whole-period average
     - 4.372
     - 5.052
     - 5.891
     - uA
     - extracted core
   * - temperature error, reciprocal two-point fit
     - every corner, 1.62 and 1.98 V, five temperatures
     - 1.213
     - 1.274
     - 1.327
     - C
     - extracted core
   * - temperature error, with the fixed curvature term
     - every corner, 1.62 and 1.98 V, five temperatures
     - 0.06886
     - 0.1012
     - 0.136
     - C
     - extracted core
   * - temperature error, sigma over the samples
     - slow, 1.62 V, 30 samples
     - 
     - 
     - 0.1377
     - C
     - extracted core
   * - temperature error with the fixed term, every sample
     - slow, 1.62 V, 30 samples
     - 0.06053
     - 
     - 0.3156
     - C
     - extracted core
   * - ptat loop offset averaged over whole periods, every sample
     - slow, 1.62 V, 30 samples
     - 0.0126
     - 
     - 0.08444
     - mV
     - extracted core
   * - ptat loop offset averaged over whole periods, sigma
     - slow, 1.62 V, 30 samples
     - 
     - 
     - 0.02646
     - mV
     - extracted core
   * - PTAT output ripple, peak to peak over one period
     - slow, 30 samples
     - 0.6038
     - 
     - 5.838
     - %
     - extracted core
   * - reference output ripple, peak to peak over one period
     - slow, 30 samples
     - 0.3595
     - 
     - 4.247
     - %
     - extracted core
   * - supply current added by CHOP at 50 kHz
     - tt, nominal
     - 
     - 0.02606
     - 
     - uA
     - extracted core
   * - settling error of the one-period average from 20 us after the ramp
     - slow, -40 and 125 C, 10 us and 1 ms
     - 5.509e-07
     - 
     - 0.002719
     - %
     - extracted core
   * - start-up path current once settled, whole-period average
     - slow, -40 and 125 C, both ramps
     - 0.1399
     - 
     - 2.51
     - nA
     - extracted core
   * - reference current, CHOP held high
     - every corner
     - 4.371
     - 5.051
     - 5.891
     - uA
     - extracted core
   * - ptat loop gain at 100 Hz, real part
     - every corner, CHOP held low and high
     - 661.1
     - 951.7
     - 1260
     - 
     - extracted core
   * - phase margin, ptat loop, CHOP held high
     - every corner
     - 63.69
     - 94.08
     - 99.03
     - deg
     - extracted core
   * - phase margin, veb loop, CHOP held high
     - every corner
     - 68.93
     - 77.64
     - 87.65
     - deg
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
     - 5.168e-08
     - 
     - 0.117
     - %
     - extracted core
   * - start-up path current once settled
     - slow, -40 and 125 C, both ramps, 30 samples
     - 0.1576
     - 
     - 3.387
     - nA
     - extracted core
   * - final reference current after power-up
     - slow, -40 and 125 C, both ramps, 30 samples
     - 4.368
     - 
     - 4.479
     - uA
     - extracted core
   * - least reference current after the kick, of final
     - slow, -40 and 125 C, both ramps, 30 samples
     - 68.76
     - 
     - 96.85
     - %
     - extracted core
   * - settling error after a power-down, 1 ms fall and 20 us off
     - slow, -40 and 125 C, both ramps, 30 samples
     - 2.398e-08
     - 
     - 0.02912
     - %
     - extracted core
   * - start-up path current after a power-down
     - slow, -40 and 125 C, both ramps, 30 samples
     - 0.1514
     - 
     - 3.37
     - nA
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
     - 3.179
     - 3.361
     - 3.553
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
     - 0.0204
     - 
     - 0.1025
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
     - 0.001125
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
     - 0.004536
     - 
     - 0.3653
     - nA
     - extracted core, controller in d_cosim
   * - settling error from 20 us after the release word
     - slow, -40 and 125 C
     - 0.003256
     - 
     - 0.02007
     - %
     - extracted core, controller in d_cosim
   * - lowest TM_REF through the release
     - slow, -40 and 125 C
     - 1.62
     - 
     - 1.62
     - V
     - extracted core, controller in d_cosim
