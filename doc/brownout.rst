Supply dip runs
~~~~~~~~~~~~~~~

After its power-up pulse pg_por keeps the supply level of that pulse on a small store. When VDDS
falls well below it and the check stack finds VDDS under about two gate voltages, the stored charge
empties the timer node, the done latch clears as at power-up, and a whole new power-up pulse follows
when the supply returns. Droops that stay inside the supply range do not re-arm it, and no branch
draws current from VDDS while the supply is steady.

Each run powers the whole circuit (the polar_gauge top with the source impedance, loads and test
pins of the function bench) from zero to the corner's supply in 10 us, lets it settle for 90 us, and
then takes VDD and VDDS together down to the dip depth with 1 us edges, holds them there for the dip
length and brings them back. The deviation is the largest departure of either output from its mean
over the 20 us before the dip, from 20 us after the supply is back to the end of the run 120 us
after it. The reference current is the mean of the last 10 us.

The record is written by ``make brownout``, which runs signoff 1.6c as follows::

    signoff run -j 2 build/brownout/brownout.toml

The configuration is of kind models and is written into ``build/brownout/brownout.toml`` by
``crossings/brownout_config.py`` with the library and cells of the sign-off configuration, so the
core cells pg_pnp_array, pg_ota_pair and pg_res are extracted. It runs the brownout bench at slow
(ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 125 C, res and cap low), with one row
for each corner, depth and length. signoff's verdict on the whole run is PASS, and 0 of 24 items
fail.

======  =====  ======  ====================  ==========  ===============  =======
corner  depth  length  figure                value       limit            verdict
======  =====  ======  ====================  ==========  ===============  =======
slow    1 V    10u     brownout.dip_err_pct  0.0004203   at most 1 %      pass
slow    1 V    10u     brownout.iref_ua      4.4278      3.75 to 6.25 uA  pass
slow    1 V    1m      brownout.dip_err_pct  0.001596    at most 1 %      pass
slow    1 V    1m      brownout.iref_ua      4.4278      3.75 to 6.25 uA  pass
slow    0.6 V  10u     brownout.dip_err_pct  0.00043222  at most 1 %      pass
slow    0.6 V  10u     brownout.iref_ua      4.4278      3.75 to 6.25 uA  pass
slow    0.6 V  1m      brownout.dip_err_pct  0.00043269  at most 1 %      pass
slow    0.6 V  1m      brownout.iref_ua      4.4278      3.75 to 6.25 uA  pass
slow    0 V    10u     brownout.dip_err_pct  0.00046854  at most 1 %      pass
slow    0 V    10u     brownout.iref_ua      4.4278      3.75 to 6.25 uA  pass
slow    0 V    1m      brownout.dip_err_pct  0.00046509  at most 1 %      pass
slow    0 V    1m      brownout.iref_ua      4.4278      3.75 to 6.25 uA  pass
fast    1 V    10u     brownout.dip_err_pct  9.0252e-05  at most 1 %      pass
fast    1 V    10u     brownout.iref_ua      5.8378      3.75 to 6.25 uA  pass
fast    1 V    1m      brownout.dip_err_pct  8.8846e-05  at most 1 %      pass
fast    1 V    1m      brownout.iref_ua      5.8378      3.75 to 6.25 uA  pass
fast    0.6 V  10u     brownout.dip_err_pct  8.7801e-05  at most 1 %      pass
fast    0.6 V  10u     brownout.iref_ua      5.8378      3.75 to 6.25 uA  pass
fast    0.6 V  1m      brownout.dip_err_pct  8.9718e-05  at most 1 %      pass
fast    0.6 V  1m      brownout.iref_ua      5.8378      3.75 to 6.25 uA  pass
fast    0 V    10u     brownout.dip_err_pct  9.2701e-05  at most 1 %      pass
fast    0 V    10u     brownout.iref_ua      5.8378      3.75 to 6.25 uA  pass
fast    0 V    1m      brownout.dip_err_pct  9.4848e-05  at most 1 %      pass
fast    0 V    1m      brownout.iref_ua      5.8378      3.75 to 6.25 uA  pass
======  =====  ======  ====================  ==========  ===============  =======
