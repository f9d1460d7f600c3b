Power-down runs
~~~~~~~~~~~~~~~

Each run powers the whole circuit (the polar_gauge top with the source impedance, loads and test
pins of the startup bench) from zero to 1.62 V in 10 us and lets it settle for 100 us. VDD and VDDS
then fall together to 0 V over the fall time, stay there for the off time, and return on the ramp.
The deviation is the largest departure of either output from its final value (the mean of the last
10 us) from 20 us after the supply is back at 1.62 V to the end of the run 120 us after it, and the
start-up path current is the largest sum of the currents in VDDS and VSSS over the same window.

The record is written by ``make powercycle``, which runs signoff 1.6c as follows::

    signoff run -j 2 build/powercycle/powercycle.toml

The configuration is of kind models and is written into ``build/powercycle/powercycle.toml`` by
``crossings/powercycle_config.py`` with the library and cells of the sign-off configuration, so the
core cells pg_pnp_array, pg_ota_pair and pg_res are extracted. It runs the startup bench with
``cycle = 1`` at slow (ss, 1.62 V, res and cap high) without mismatch, at both ends of the
temperature range and on both ramps, with one row for each history, on the circuit of commit
dbdf2e9. signoff's verdict on the whole run is FAIL, and 4 of 160 items fail.

===========  ====  ====  ====  ======================  ==========  =============  =======
temperature  ramp  fall  off   figure                  value       limit          verdict
===========  ====  ====  ====  ======================  ==========  =============  =======
-40 C        10u   1u    20u   startup.settle_err_pct  0.0031013   at most 1 %    pass
-40 C        10u   1u    20u   startup.kick_na         0.48096     at most 10 nA  pass
-40 C        10u   1u    50u   startup.settle_err_pct  0.0030289   at most 1 %    pass
-40 C        10u   1u    50u   startup.kick_na         0.46811     at most 10 nA  pass
-40 C        10u   1u    200u  startup.settle_err_pct  0.0026757   at most 1 %    pass
-40 C        10u   1u    200u  startup.kick_na         0.4363      at most 10 nA  pass
-40 C        10u   1u    1m    startup.settle_err_pct  0.0024853   at most 1 %    pass
-40 C        10u   1u    1m    startup.kick_na         0.411       at most 10 nA  pass
-40 C        10u   1u    5m    startup.settle_err_pct  0.0019091   at most 1 %    pass
-40 C        10u   1u    5m    startup.kick_na         0.40457     at most 10 nA  pass
-40 C        10u   10u   20u   startup.settle_err_pct  0.0042603   at most 1 %    pass
-40 C        10u   10u   20u   startup.kick_na         0.4783      at most 10 nA  pass
-40 C        10u   10u   50u   startup.settle_err_pct  0.0041467   at most 1 %    pass
-40 C        10u   10u   50u   startup.kick_na         0.46644     at most 10 nA  pass
-40 C        10u   10u   200u  startup.settle_err_pct  0.0039584   at most 1 %    pass
-40 C        10u   10u   200u  startup.kick_na         0.43597     at most 10 nA  pass
-40 C        10u   10u   1m    startup.settle_err_pct  0.003589    at most 1 %    pass
-40 C        10u   10u   1m    startup.kick_na         0.41101     at most 10 nA  pass
-40 C        10u   10u   5m    startup.settle_err_pct  0.0019108   at most 1 %    pass
-40 C        10u   10u   5m    startup.kick_na         0.40454     at most 10 nA  pass
-40 C        10u   100u  20u   startup.settle_err_pct  0.0031176   at most 1 %    pass
-40 C        10u   100u  20u   startup.kick_na         0.45007     at most 10 nA  pass
-40 C        10u   100u  50u   startup.settle_err_pct  0.0034926   at most 1 %    pass
-40 C        10u   100u  50u   startup.kick_na         0.44533     at most 10 nA  pass
-40 C        10u   100u  200u  startup.settle_err_pct  0.0043714   at most 1 %    pass
-40 C        10u   100u  200u  startup.kick_na         0.4285      at most 10 nA  pass
-40 C        10u   100u  1m    startup.settle_err_pct  0.0057879   at most 1 %    pass
-40 C        10u   100u  1m    startup.kick_na         0.41013     at most 10 nA  pass
-40 C        10u   100u  5m    startup.settle_err_pct  0.0076325   at most 1 %    pass
-40 C        10u   100u  5m    startup.kick_na         0.40423     at most 10 nA  pass
-40 C        10u   1m    20u   startup.settle_err_pct  0.0040943   at most 1 %    pass
-40 C        10u   1m    20u   startup.kick_na         0.41066     at most 10 nA  pass
-40 C        10u   1m    50u   startup.settle_err_pct  0.0042467   at most 1 %    pass
-40 C        10u   1m    50u   startup.kick_na         0.41037     at most 10 nA  pass
-40 C        10u   1m    200u  startup.settle_err_pct  0.0050541   at most 1 %    pass
-40 C        10u   1m    200u  startup.kick_na         0.40964     at most 10 nA  pass
-40 C        10u   1m    1m    startup.settle_err_pct  0.0058572   at most 1 %    pass
-40 C        10u   1m    1m    startup.kick_na         0.40664     at most 10 nA  pass
-40 C        10u   1m    5m    startup.settle_err_pct  0.0080651   at most 1 %    pass
-40 C        10u   1m    5m    startup.kick_na         0.40406     at most 10 nA  pass
-40 C        1m    1u    20u   startup.settle_err_pct  6.8423e-08  at most 1 %    pass
-40 C        1m    1u    20u   startup.kick_na         0.15422     at most 10 nA  pass
-40 C        1m    1u    50u   startup.settle_err_pct  7.8946e-08  at most 1 %    pass
-40 C        1m    1u    50u   startup.kick_na         0.15414     at most 10 nA  pass
-40 C        1m    1u    200u  startup.settle_err_pct  6.9773e-08  at most 1 %    pass
-40 C        1m    1u    200u  startup.kick_na         0.15371     at most 10 nA  pass
-40 C        1m    1u    1m    startup.settle_err_pct  7.605e-08   at most 1 %    pass
-40 C        1m    1u    1m    startup.kick_na         0.15217     at most 10 nA  pass
-40 C        1m    1u    5m    startup.settle_err_pct  7.5523e-08  at most 1 %    pass
-40 C        1m    1u    5m    startup.kick_na         0.15048     at most 10 nA  pass
-40 C        1m    10u   20u   startup.settle_err_pct  7.229e-08   at most 1 %    pass
-40 C        1m    10u   20u   startup.kick_na         0.15421     at most 10 nA  pass
-40 C        1m    10u   50u   startup.settle_err_pct  6.254e-08   at most 1 %    pass
-40 C        1m    10u   50u   startup.kick_na         0.15412     at most 10 nA  pass
-40 C        1m    10u   200u  startup.settle_err_pct  8.0366e-08  at most 1 %    pass
-40 C        1m    10u   200u  startup.kick_na         0.15369     at most 10 nA  pass
-40 C        1m    10u   1m    startup.settle_err_pct  7.3281e-08  at most 1 %    pass
-40 C        1m    10u   1m    startup.kick_na         0.15216     at most 10 nA  pass
-40 C        1m    10u   5m    startup.settle_err_pct  7.5931e-08  at most 1 %    pass
-40 C        1m    10u   5m    startup.kick_na         0.15048     at most 10 nA  pass
-40 C        1m    100u  20u   startup.settle_err_pct  6.5816e-08  at most 1 %    pass
-40 C        1m    100u  20u   startup.kick_na         0.15394     at most 10 nA  pass
-40 C        1m    100u  50u   startup.settle_err_pct  6.557e-08   at most 1 %    pass
-40 C        1m    100u  50u   startup.kick_na         0.15386     at most 10 nA  pass
-40 C        1m    100u  200u  startup.settle_err_pct  6.7425e-08  at most 1 %    pass
-40 C        1m    100u  200u  startup.kick_na         0.15347     at most 10 nA  pass
-40 C        1m    100u  1m    startup.settle_err_pct  5.8343e-08  at most 1 %    pass
-40 C        1m    100u  1m    startup.kick_na         0.15206     at most 10 nA  pass
-40 C        1m    100u  5m    startup.settle_err_pct  8.3016e-08  at most 1 %    pass
-40 C        1m    100u  5m    startup.kick_na         0.15047     at most 10 nA  pass
-40 C        1m    1m    20u   startup.settle_err_pct  6.7552e-08  at most 1 %    pass
-40 C        1m    1m    20u   startup.kick_na         0.15212     at most 10 nA  pass
-40 C        1m    1m    50u   startup.settle_err_pct  7.7323e-08  at most 1 %    pass
-40 C        1m    1m    50u   startup.kick_na         0.15209     at most 10 nA  pass
-40 C        1m    1m    200u  startup.settle_err_pct  7.1467e-08  at most 1 %    pass
-40 C        1m    1m    200u  startup.kick_na         0.15194     at most 10 nA  pass
-40 C        1m    1m    1m    startup.settle_err_pct  6.8944e-08  at most 1 %    pass
-40 C        1m    1m    1m    startup.kick_na         0.15131     at most 10 nA  pass
-40 C        1m    1m    5m    startup.settle_err_pct  8.6489e-08  at most 1 %    pass
-40 C        1m    1m    5m    startup.kick_na         0.15039     at most 10 nA  pass
125 C        10u   1u    20u   startup.settle_err_pct  0.013725    at most 1 %    pass
125 C        10u   1u    20u   startup.kick_na         3.4077      at most 10 nA  pass
125 C        10u   1u    50u   startup.settle_err_pct  0.014751    at most 1 %    pass
125 C        10u   1u    50u   startup.kick_na         3.2719      at most 10 nA  pass
125 C        10u   1u    200u  startup.settle_err_pct  0.014836    at most 1 %    pass
125 C        10u   1u    200u  startup.kick_na         3.2661      at most 10 nA  pass
125 C        10u   1u    1m    startup.settle_err_pct  0.013994    at most 1 %    pass
125 C        10u   1u    1m    startup.kick_na         3.2675      at most 10 nA  pass
125 C        10u   1u    5m    startup.settle_err_pct  0.013253    at most 1 %    pass
125 C        10u   1u    5m    startup.kick_na         3.2651      at most 10 nA  pass
125 C        10u   10u   20u   startup.settle_err_pct  0.01403     at most 1 %    pass
125 C        10u   10u   20u   startup.kick_na         3.4139      at most 10 nA  pass
125 C        10u   10u   50u   startup.settle_err_pct  0.015291    at most 1 %    pass
125 C        10u   10u   50u   startup.kick_na         3.2706      at most 10 nA  pass
125 C        10u   10u   200u  startup.settle_err_pct  0.015107    at most 1 %    pass
125 C        10u   10u   200u  startup.kick_na         3.2638      at most 10 nA  pass
125 C        10u   10u   1m    startup.settle_err_pct  0.013997    at most 1 %    pass
125 C        10u   10u   1m    startup.kick_na         3.266       at most 10 nA  pass
125 C        10u   10u   5m    startup.settle_err_pct  0.013439    at most 1 %    pass
125 C        10u   10u   5m    startup.kick_na         3.2688      at most 10 nA  pass
125 C        10u   100u  20u   startup.settle_err_pct  0.016284    at most 1 %    pass
125 C        10u   100u  20u   startup.kick_na         3.4218      at most 10 nA  pass
125 C        10u   100u  50u   startup.settle_err_pct  0.016797    at most 1 %    pass
125 C        10u   100u  50u   startup.kick_na         3.2642      at most 10 nA  pass
125 C        10u   100u  200u  startup.settle_err_pct  0.015953    at most 1 %    pass
125 C        10u   100u  200u  startup.kick_na         3.2641      at most 10 nA  pass
125 C        10u   100u  1m    startup.settle_err_pct  0.014158    at most 1 %    pass
125 C        10u   100u  1m    startup.kick_na         3.2659      at most 10 nA  pass
125 C        10u   100u  5m    startup.settle_err_pct  none        at most 1 %    error
125 C        10u   100u  5m    startup.kick_na         none        at most 10 nA  error
125 C        10u   1m    20u   startup.settle_err_pct  0.012257    at most 1 %    pass
125 C        10u   1m    20u   startup.kick_na         3.2651      at most 10 nA  pass
125 C        10u   1m    50u   startup.settle_err_pct  0.013086    at most 1 %    pass
125 C        10u   1m    50u   startup.kick_na         3.2702      at most 10 nA  pass
125 C        10u   1m    200u  startup.settle_err_pct  none        at most 1 %    error
125 C        10u   1m    200u  startup.kick_na         none        at most 10 nA  error
125 C        10u   1m    1m    startup.settle_err_pct  0.013704    at most 1 %    pass
125 C        10u   1m    1m    startup.kick_na         3.2723      at most 10 nA  pass
125 C        10u   1m    5m    startup.settle_err_pct  0.013369    at most 1 %    pass
125 C        10u   1m    5m    startup.kick_na         3.2684      at most 10 nA  pass
125 C        1m    1u    20u   startup.settle_err_pct  6.2907e-07  at most 1 %    pass
125 C        1m    1u    20u   startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    1u    50u   startup.settle_err_pct  6.4131e-07  at most 1 %    pass
125 C        1m    1u    50u   startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    1u    200u  startup.settle_err_pct  6.7074e-07  at most 1 %    pass
125 C        1m    1u    200u  startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    1u    1m    startup.settle_err_pct  6.6404e-07  at most 1 %    pass
125 C        1m    1u    1m    startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    1u    5m    startup.settle_err_pct  6.478e-07   at most 1 %    pass
125 C        1m    1u    5m    startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    10u   20u   startup.settle_err_pct  6.6702e-07  at most 1 %    pass
125 C        1m    10u   20u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    10u   50u   startup.settle_err_pct  6.0943e-07  at most 1 %    pass
125 C        1m    10u   50u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    10u   200u  startup.settle_err_pct  6.171e-07   at most 1 %    pass
125 C        1m    10u   200u  startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    10u   1m    startup.settle_err_pct  6.0222e-07  at most 1 %    pass
125 C        1m    10u   1m    startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    10u   5m    startup.settle_err_pct  6.3529e-07  at most 1 %    pass
125 C        1m    10u   5m    startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    100u  20u   startup.settle_err_pct  6.2135e-07  at most 1 %    pass
125 C        1m    100u  20u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    100u  50u   startup.settle_err_pct  6.1712e-07  at most 1 %    pass
125 C        1m    100u  50u   startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    100u  200u  startup.settle_err_pct  6.5323e-07  at most 1 %    pass
125 C        1m    100u  200u  startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    100u  1m    startup.settle_err_pct  5.9433e-07  at most 1 %    pass
125 C        1m    100u  1m    startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    100u  5m    startup.settle_err_pct  6.0658e-07  at most 1 %    pass
125 C        1m    100u  5m    startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    1m    20u   startup.settle_err_pct  6.4881e-07  at most 1 %    pass
125 C        1m    1m    20u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1m    50u   startup.settle_err_pct  6.7478e-07  at most 1 %    pass
125 C        1m    1m    50u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1m    200u  startup.settle_err_pct  6.2098e-07  at most 1 %    pass
125 C        1m    1m    200u  startup.kick_na         1.9796      at most 10 nA  pass
125 C        1m    1m    1m    startup.settle_err_pct  6.0146e-07  at most 1 %    pass
125 C        1m    1m    1m    startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1m    5m    startup.settle_err_pct  6.7282e-07  at most 1 %    pass
125 C        1m    1m    5m    startup.kick_na         1.9796      at most 10 nA  pass
===========  ====  ====  ====  ======================  ==========  =============  =======

signoff's reason for each item that has no value:

* 125 C, 10u ramp, 100u fall, 5m off: 1 of 1 runs gave no value: at slow cycle=1 fall=100u off=5m
  ramp=10u temp=125, ngspice had not finished after 30 minutes (patience = 3 triples every
  time-out); see
  build/signoff/powercycle/spec/startup/slow_cycle_1_fall_100u_off_5m_ramp_10u_temp_125/run.log
* 125 C, 10u ramp, 100u fall, 5m off: 1 of 1 runs gave no value: at slow cycle=1 fall=100u off=5m
  ramp=10u temp=125, ngspice had not finished after 30 minutes (patience = 3 triples every
  time-out); see
  build/signoff/powercycle/spec/startup/slow_cycle_1_fall_100u_off_5m_ramp_10u_temp_125/run.log
* 125 C, 10u ramp, 1m fall, 200u off: 1 of 1 runs gave no value: at slow cycle=1 fall=1m off=200u
  ramp=10u temp=125, ngspice had not finished after 30 minutes (patience = 3 triples every
  time-out); see
  build/signoff/powercycle/spec/startup/slow_cycle_1_fall_1m_off_200u_ramp_10u_temp_125/run.log
* 125 C, 10u ramp, 1m fall, 200u off: 1 of 1 runs gave no value: at slow cycle=1 fall=1m off=200u
  ramp=10u temp=125, ngspice had not finished after 30 minutes (patience = 3 triples every
  time-out); see
  build/signoff/powercycle/spec/startup/slow_cycle_1_fall_1m_off_200u_ramp_10u_temp_125/run.log
