Power-up after a power-down
===========================

Each run powers the whole circuit (the polar_gauge top with the source impedance, loads and test
pins of the startup bench) from zero to 1.62 V in 10 us and lets it settle for 100 us. VDD and VDDS
then fall together to 0 V over the fall time, stay there for the off time, and return on the ramp.
The deviation is the largest departure of either output from its final value (the mean of the last
10 us) from 20 us after the supply is back at 1.62 V to the end of the run 120 us after it, and the
start-up path current is the largest sum of the currents in VDDS and VSSS over the same window.

The record is written by ``make powercycle``, which runs signoff 1.6c as follows::

    signoff run -j 6 build/powercycle/powercycle.toml

The configuration is of kind models and is written into ``build/powercycle/powercycle.toml`` by
``crossings/powercycle_config.py`` with the library and cells of the sign-off configuration, so the
core cells pg_pnp_array, pg_ota_pair and pg_res are extracted. It runs the startup bench with
``cycle = 1`` at slow (ss, 1.62 V, res and cap high) without mismatch, at both ends of the
temperature range and on both ramps, with one row for each history, on the circuit of commit
c5e2ea6. signoff's verdict on the whole run is FAIL, and 5 of 160 items fail.

===========  ====  ====  ====  ======================  ==========  =============  =======
temperature  ramp  fall  off   figure                  value       limit          verdict
===========  ====  ====  ====  ======================  ==========  =============  =======
-40 C        10u   1u    20u   startup.settle_err_pct  0.0056264   at most 1 %    pass
-40 C        10u   1u    20u   startup.kick_na         0.48015     at most 10 nA  pass
-40 C        10u   1u    50u   startup.settle_err_pct  0.0060722   at most 1 %    pass
-40 C        10u   1u    50u   startup.kick_na         0.46803     at most 10 nA  pass
-40 C        10u   1u    200u  startup.settle_err_pct  0.0060038   at most 1 %    pass
-40 C        10u   1u    200u  startup.kick_na         0.43637     at most 10 nA  pass
-40 C        10u   1u    1m    startup.settle_err_pct  0.0058125   at most 1 %    pass
-40 C        10u   1u    1m    startup.kick_na         0.41075     at most 10 nA  pass
-40 C        10u   1u    5m    startup.settle_err_pct  0.0053507   at most 1 %    pass
-40 C        10u   1u    5m    startup.kick_na         0.40444     at most 10 nA  pass
-40 C        10u   10u   20u   startup.settle_err_pct  0.0075097   at most 1 %    pass
-40 C        10u   10u   20u   startup.kick_na         0.47821     at most 10 nA  pass
-40 C        10u   10u   50u   startup.settle_err_pct  0.0070011   at most 1 %    pass
-40 C        10u   10u   50u   startup.kick_na         0.46644     at most 10 nA  pass
-40 C        10u   10u   200u  startup.settle_err_pct  0.0068561   at most 1 %    pass
-40 C        10u   10u   200u  startup.kick_na         0.43549     at most 10 nA  pass
-40 C        10u   10u   1m    startup.settle_err_pct  0.0071873   at most 1 %    pass
-40 C        10u   10u   1m    startup.kick_na         0.41094     at most 10 nA  pass
-40 C        10u   10u   5m    startup.settle_err_pct  0.0067095   at most 1 %    pass
-40 C        10u   10u   5m    startup.kick_na         0.4044      at most 10 nA  pass
-40 C        10u   100u  20u   startup.settle_err_pct  0.36539     at most 1 %    pass
-40 C        10u   100u  20u   startup.kick_na         0.46244     at most 10 nA  pass
-40 C        10u   100u  50u   startup.settle_err_pct  0.34163     at most 1 %    pass
-40 C        10u   100u  50u   startup.kick_na         0.46047     at most 10 nA  pass
-40 C        10u   100u  200u  startup.settle_err_pct  0.25306     at most 1 %    pass
-40 C        10u   100u  200u  startup.kick_na         0.44873     at most 10 nA  pass
-40 C        10u   100u  1m    startup.settle_err_pct  0.097847    at most 1 %    pass
-40 C        10u   100u  1m    startup.kick_na         0.41766     at most 10 nA  pass
-40 C        10u   100u  5m    startup.settle_err_pct  0.05091     at most 1 %    pass
-40 C        10u   100u  5m    startup.kick_na         0.4054      at most 10 nA  pass
-40 C        10u   1m    20u   startup.settle_err_pct  58.863      at most 1 %    fail
-40 C        10u   1m    20u   startup.kick_na         0.7069      at most 10 nA  pass
-40 C        10u   1m    50u   startup.settle_err_pct  54.9        at most 1 %    fail
-40 C        10u   1m    50u   startup.kick_na         0.71228     at most 10 nA  pass
-40 C        10u   1m    200u  startup.settle_err_pct  42.412      at most 1 %    fail
-40 C        10u   1m    200u  startup.kick_na         0.74424     at most 10 nA  pass
-40 C        10u   1m    1m    startup.settle_err_pct  21.463      at most 1 %    fail
-40 C        10u   1m    1m    startup.kick_na         0.65675     at most 10 nA  pass
-40 C        10u   1m    5m    startup.settle_err_pct  5.3905      at most 1 %    fail
-40 C        10u   1m    5m    startup.kick_na         0.61402     at most 10 nA  pass
-40 C        1m    1u    20u   startup.settle_err_pct  6.5492e-08  at most 1 %    pass
-40 C        1m    1u    20u   startup.kick_na         0.15423     at most 10 nA  pass
-40 C        1m    1u    50u   startup.settle_err_pct  4.4404e-08  at most 1 %    pass
-40 C        1m    1u    50u   startup.kick_na         0.15414     at most 10 nA  pass
-40 C        1m    1u    200u  startup.settle_err_pct  7.6437e-08  at most 1 %    pass
-40 C        1m    1u    200u  startup.kick_na         0.15371     at most 10 nA  pass
-40 C        1m    1u    1m    startup.settle_err_pct  5.6741e-08  at most 1 %    pass
-40 C        1m    1u    1m    startup.kick_na         0.15217     at most 10 nA  pass
-40 C        1m    1u    5m    startup.settle_err_pct  5.8835e-08  at most 1 %    pass
-40 C        1m    1u    5m    startup.kick_na         0.15048     at most 10 nA  pass
-40 C        1m    10u   20u   startup.settle_err_pct  6.1781e-08  at most 1 %    pass
-40 C        1m    10u   20u   startup.kick_na         0.15421     at most 10 nA  pass
-40 C        1m    10u   50u   startup.settle_err_pct  6.0958e-08  at most 1 %    pass
-40 C        1m    10u   50u   startup.kick_na         0.15413     at most 10 nA  pass
-40 C        1m    10u   200u  startup.settle_err_pct  6.8149e-08  at most 1 %    pass
-40 C        1m    10u   200u  startup.kick_na         0.1537      at most 10 nA  pass
-40 C        1m    10u   1m    startup.settle_err_pct  6.3327e-08  at most 1 %    pass
-40 C        1m    10u   1m    startup.kick_na         0.15217     at most 10 nA  pass
-40 C        1m    10u   5m    startup.settle_err_pct  5.5911e-08  at most 1 %    pass
-40 C        1m    10u   5m    startup.kick_na         0.15048     at most 10 nA  pass
-40 C        1m    100u  20u   startup.settle_err_pct  7.2711e-08  at most 1 %    pass
-40 C        1m    100u  20u   startup.kick_na         0.15394     at most 10 nA  pass
-40 C        1m    100u  50u   startup.settle_err_pct  5.9046e-08  at most 1 %    pass
-40 C        1m    100u  50u   startup.kick_na         0.15386     at most 10 nA  pass
-40 C        1m    100u  200u  startup.settle_err_pct  6.3658e-08  at most 1 %    pass
-40 C        1m    100u  200u  startup.kick_na         0.15347     at most 10 nA  pass
-40 C        1m    100u  1m    startup.settle_err_pct  5.7605e-08  at most 1 %    pass
-40 C        1m    100u  1m    startup.kick_na         0.15207     at most 10 nA  pass
-40 C        1m    100u  5m    startup.settle_err_pct  6.2709e-08  at most 1 %    pass
-40 C        1m    100u  5m    startup.kick_na         0.15047     at most 10 nA  pass
-40 C        1m    1m    20u   startup.settle_err_pct  5.2875e-08  at most 1 %    pass
-40 C        1m    1m    20u   startup.kick_na         0.15212     at most 10 nA  pass
-40 C        1m    1m    50u   startup.settle_err_pct  6.1134e-08  at most 1 %    pass
-40 C        1m    1m    50u   startup.kick_na         0.1521      at most 10 nA  pass
-40 C        1m    1m    200u  startup.settle_err_pct  4.5438e-08  at most 1 %    pass
-40 C        1m    1m    200u  startup.kick_na         0.15194     at most 10 nA  pass
-40 C        1m    1m    1m    startup.settle_err_pct  5.1026e-08  at most 1 %    pass
-40 C        1m    1m    1m    startup.kick_na         0.15131     at most 10 nA  pass
-40 C        1m    1m    5m    startup.settle_err_pct  5.8927e-08  at most 1 %    pass
-40 C        1m    1m    5m    startup.kick_na         0.15039     at most 10 nA  pass
125 C        10u   1u    20u   startup.settle_err_pct  0.013524    at most 1 %    pass
125 C        10u   1u    20u   startup.kick_na         3.4066      at most 10 nA  pass
125 C        10u   1u    50u   startup.settle_err_pct  0.013787    at most 1 %    pass
125 C        10u   1u    50u   startup.kick_na         3.2678      at most 10 nA  pass
125 C        10u   1u    200u  startup.settle_err_pct  0.013762    at most 1 %    pass
125 C        10u   1u    200u  startup.kick_na         3.2703      at most 10 nA  pass
125 C        10u   1u    1m    startup.settle_err_pct  0.012967    at most 1 %    pass
125 C        10u   1u    1m    startup.kick_na         3.2675      at most 10 nA  pass
125 C        10u   1u    5m    startup.settle_err_pct  0.014004    at most 1 %    pass
125 C        10u   1u    5m    startup.kick_na         3.2854      at most 10 nA  pass
125 C        10u   10u   20u   startup.settle_err_pct  0.012342    at most 1 %    pass
125 C        10u   10u   20u   startup.kick_na         3.4065      at most 10 nA  pass
125 C        10u   10u   50u   startup.settle_err_pct  0.012473    at most 1 %    pass
125 C        10u   10u   50u   startup.kick_na         3.2634      at most 10 nA  pass
125 C        10u   10u   200u  startup.settle_err_pct  0.012238    at most 1 %    pass
125 C        10u   10u   200u  startup.kick_na         3.2625      at most 10 nA  pass
125 C        10u   10u   1m    startup.settle_err_pct  0.013312    at most 1 %    pass
125 C        10u   10u   1m    startup.kick_na         3.2855      at most 10 nA  pass
125 C        10u   10u   5m    startup.settle_err_pct  0.01254     at most 1 %    pass
125 C        10u   10u   5m    startup.kick_na         3.2631      at most 10 nA  pass
125 C        10u   100u  20u   startup.settle_err_pct  0.035311    at most 1 %    pass
125 C        10u   100u  20u   startup.kick_na         3.417       at most 10 nA  pass
125 C        10u   100u  50u   startup.settle_err_pct  0.031561    at most 1 %    pass
125 C        10u   100u  50u   startup.kick_na         3.2705      at most 10 nA  pass
125 C        10u   100u  200u  startup.settle_err_pct  0.025064    at most 1 %    pass
125 C        10u   100u  200u  startup.kick_na         3.2668      at most 10 nA  pass
125 C        10u   100u  1m    startup.settle_err_pct  0.012165    at most 1 %    pass
125 C        10u   100u  1m    startup.kick_na         3.2634      at most 10 nA  pass
125 C        10u   100u  5m    startup.settle_err_pct  0.012212    at most 1 %    pass
125 C        10u   100u  5m    startup.kick_na         3.2637      at most 10 nA  pass
125 C        10u   1m    20u   startup.settle_err_pct  0.26477     at most 1 %    pass
125 C        10u   1m    20u   startup.kick_na         3.2752      at most 10 nA  pass
125 C        10u   1m    50u   startup.settle_err_pct  0.23112     at most 1 %    pass
125 C        10u   1m    50u   startup.kick_na         3.279       at most 10 nA  pass
125 C        10u   1m    200u  startup.settle_err_pct  0.14575     at most 1 %    pass
125 C        10u   1m    200u  startup.kick_na         3.2732      at most 10 nA  pass
125 C        10u   1m    1m    startup.settle_err_pct  0.033781    at most 1 %    pass
125 C        10u   1m    1m    startup.kick_na         3.2695      at most 10 nA  pass
125 C        10u   1m    5m    startup.settle_err_pct  0.01242     at most 1 %    pass
125 C        10u   1m    5m    startup.kick_na         3.2685      at most 10 nA  pass
125 C        1m    1u    20u   startup.settle_err_pct  6.6221e-07  at most 1 %    pass
125 C        1m    1u    20u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1u    50u   startup.settle_err_pct  6.5491e-07  at most 1 %    pass
125 C        1m    1u    50u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1u    200u  startup.settle_err_pct  6.5265e-07  at most 1 %    pass
125 C        1m    1u    200u  startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1u    1m    startup.settle_err_pct  6.3362e-07  at most 1 %    pass
125 C        1m    1u    1m    startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1u    5m    startup.settle_err_pct  6.4327e-07  at most 1 %    pass
125 C        1m    1u    5m    startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    10u   20u   startup.settle_err_pct  6.6536e-07  at most 1 %    pass
125 C        1m    10u   20u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    10u   50u   startup.settle_err_pct  6.3114e-07  at most 1 %    pass
125 C        1m    10u   50u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    10u   200u  startup.settle_err_pct  6.2137e-07  at most 1 %    pass
125 C        1m    10u   200u  startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    10u   1m    startup.settle_err_pct  6.2186e-07  at most 1 %    pass
125 C        1m    10u   1m    startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    10u   5m    startup.settle_err_pct  6.1337e-07  at most 1 %    pass
125 C        1m    10u   5m    startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    100u  20u   startup.settle_err_pct  6.0891e-07  at most 1 %    pass
125 C        1m    100u  20u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    100u  50u   startup.settle_err_pct  6.3661e-07  at most 1 %    pass
125 C        1m    100u  50u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    100u  200u  startup.settle_err_pct  6.4645e-07  at most 1 %    pass
125 C        1m    100u  200u  startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    100u  1m    startup.settle_err_pct  6.7146e-07  at most 1 %    pass
125 C        1m    100u  1m    startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    100u  5m    startup.settle_err_pct  6.3241e-07  at most 1 %    pass
125 C        1m    100u  5m    startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1m    20u   startup.settle_err_pct  6.7197e-07  at most 1 %    pass
125 C        1m    1m    20u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1m    50u   startup.settle_err_pct  6.1632e-07  at most 1 %    pass
125 C        1m    1m    50u   startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1m    200u  startup.settle_err_pct  6.1867e-07  at most 1 %    pass
125 C        1m    1m    200u  startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1m    1m    startup.settle_err_pct  6.6294e-07  at most 1 %    pass
125 C        1m    1m    1m    startup.kick_na         1.9797      at most 10 nA  pass
125 C        1m    1m    5m    startup.settle_err_pct  6.153e-07   at most 1 %    pass
125 C        1m    1m    5m    startup.kick_na         1.9797      at most 10 nA  pass
===========  ====  ====  ====  ======================  ==========  =============  =======
