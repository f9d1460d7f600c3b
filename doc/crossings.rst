Crossings of the supply, temperature and process ranges
=======================================================

The three locked sign-off corners move process, supply, temperature and the passives together, from
tt to slow and to fast. The crossings are the other combinations that the ranges of the
specification allow. This page runs the shortest bench of every block once at each crossing and
gives every figure with signoff's own verdict, failures included. It is not part of CI.

The page is written by ``make crossings``, which runs signoff 1.6c as follows::

    signoff run -j 2 build/crossings/crossings.toml

The configuration is of kind models and is written into ``build/crossings/crossings.toml`` by
``crossings/make_config.py`` from the sign-off configuration and the locked limits. It runs the
benches function, line, testpin, loop, por and startup once at each crossing with no mismatch, on
the extracted core cells pg_pnp_array, pg_ota_pair and pg_res (capacitance only) and the schematic
of every other block. signoff's verdict on the whole run is FAIL, and 21 of 286 items fail.

Crossings
---------

* ``ss_1v62_125c``: ss, 1.62 V, 125 C
* ``ff_1v62_n40c``: ff, 1.62 V, -40 C
* ``ff_1v62_125c``: ff, 1.62 V, 125 C
* ``ff_1v98_n40c``: ff, 1.98 V, -40 C
* ``sf_1v62_n40c``: sf, 1.62 V, -40 C
* ``sf_1v62_125c``: sf, 1.62 V, 125 C
* ``fs_1v62_n40c``: fs, 1.62 V, -40 C
* ``fs_1v62_125c``: fs, 1.62 V, 125 C
* ``ss_1v62_n40c_rclow``: ss, 1.62 V, -40 C, res and cap low
* ``ss_1v62_125c_rclow``: ss, 1.62 V, 125 C, res and cap low
* ``ff_1v98_n40c_rchigh``: ff, 1.98 V, -40 C, res and cap high
* ``ff_1v98_125c_rchigh``: ff, 1.98 V, 125 C, res and cap high
* ``ff_1v98_n40c_rclow``: ff, 1.98 V, -40 C, res and cap low

Rows
----

The rows are those of the locked limits, and the project's own rows of the sign-off configuration,
whose bench is one of those above. Their limits are unchanged. A row's own list of corners is
dropped, so it is judged at every crossing, and the row is split into one row a crossing. signoff
then gives each crossing its own verdict, and a bench that crashes at one crossing fails only there.

The specification binds ``iptat_typ``, ``iref_typ`` and ``power`` at the typical corner alone. They
are judged here at every crossing to show how far each figure moves, and a miss of these rows alone
breaks no requirement.

The rows ``startup_settle``, ``startup_path``, ``startup_live``, ``por_trip``, ``por_pulse``,
``por_rst_pulse``, ``por_idle``, ``startup_dip``, ``startup_dip_cold`` and ``start_cold`` set their
own temperatures (-40 and 125 C) in the sign-off. These are dropped here, because they would
override the temperature of the crossing.

The start-up rows ``startup_settle``, ``startup_path``, ``startup_live`` and ``startup_dip`` run at
``ramp = 10u`` only.

The rows ``startup_settle``, ``startup_path``, ``startup_live``, ``por_trip``, ``por_pulse``,
``por_rst_pulse`` and ``startup_dip`` are judged over mismatch samples in the sign-off and on one
run without mismatch here.

``iref_sigma`` is left out, because its sigma/mean statistic needs mismatch samples.

Results
-------

===================  ===================  =======================  ==========  =================  =======
crossing             row                  figure                   value       limit              verdict
===================  ===================  =======================  ==========  =================  =======
ss_1v62_125c         iptat_typ            function.iptat_ua        3.1864      2.425 to 2.575 uA  fail
ff_1v62_n40c         iptat_typ            function.iptat_ua        1.9939      2.425 to 2.575 uA  fail
ff_1v62_125c         iptat_typ            function.iptat_ua        3.1371      2.425 to 2.575 uA  fail
ff_1v98_n40c         iptat_typ            function.iptat_ua        1.9951      2.425 to 2.575 uA  fail
sf_1v62_n40c         iptat_typ            function.iptat_ua        2.0078      2.425 to 2.575 uA  fail
sf_1v62_125c         iptat_typ            function.iptat_ua        3.159       2.425 to 2.575 uA  fail
fs_1v62_n40c         iptat_typ            function.iptat_ua        2.0112      2.425 to 2.575 uA  fail
fs_1v62_125c         iptat_typ            function.iptat_ua        3.1638      2.425 to 2.575 uA  fail
ss_1v62_n40c_rclow   iptat_typ            function.iptat_ua        2.3734      2.425 to 2.575 uA  fail
ss_1v62_125c_rclow   iptat_typ            function.iptat_ua        3.7366      2.425 to 2.575 uA  fail
ff_1v98_n40c_rchigh  iptat_typ            function.iptat_ua        1.754       2.425 to 2.575 uA  fail
ff_1v98_125c_rchigh  iptat_typ            function.iptat_ua        2.7572      2.425 to 2.575 uA  fail
ff_1v98_n40c_rclow   iptat_typ            function.iptat_ua        2.3375      2.425 to 2.575 uA  fail
ss_1v62_125c         iref_typ             function.iref_ua         5.0605      4.85 to 5.15 uA    pass
ff_1v62_n40c         iref_typ             function.iref_ua         4.9525      4.85 to 5.15 uA    pass
ff_1v62_125c         iref_typ             function.iref_ua         4.9785      4.85 to 5.15 uA    pass
ff_1v98_n40c         iref_typ             function.iref_ua         4.9531      4.85 to 5.15 uA    pass
sf_1v62_n40c         iref_typ             function.iref_ua         4.9846      4.85 to 5.15 uA    pass
sf_1v62_125c         iref_typ             function.iref_ua         5.0112      4.85 to 5.15 uA    pass
fs_1v62_n40c         iref_typ             function.iref_ua         4.9985      4.85 to 5.15 uA    pass
fs_1v62_125c         iref_typ             function.iref_ua         5.0246      4.85 to 5.15 uA    pass
ss_1v62_n40c_rclow   iref_typ             function.iref_ua         5.9003      4.85 to 5.15 uA    fail
ss_1v62_125c_rclow   iref_typ             function.iref_ua         5.9324      4.85 to 5.15 uA    fail
ff_1v98_n40c_rchigh  iref_typ             function.iref_ua         4.3545      4.85 to 5.15 uA    fail
ff_1v98_125c_rchigh  iref_typ             function.iref_ua         4.3767      4.85 to 5.15 uA    fail
ff_1v98_n40c_rclow   iref_typ             function.iref_ua         5.8034      4.85 to 5.15 uA    fail
ss_1v62_125c         iref_corners         function.iref_ua         5.0605      3.75 to 6.25 uA    pass
ff_1v62_n40c         iref_corners         function.iref_ua         4.9525      3.75 to 6.25 uA    pass
ff_1v62_125c         iref_corners         function.iref_ua         4.9785      3.75 to 6.25 uA    pass
ff_1v98_n40c         iref_corners         function.iref_ua         4.9531      3.75 to 6.25 uA    pass
sf_1v62_n40c         iref_corners         function.iref_ua         4.9846      3.75 to 6.25 uA    pass
sf_1v62_125c         iref_corners         function.iref_ua         5.0112      3.75 to 6.25 uA    pass
fs_1v62_n40c         iref_corners         function.iref_ua         4.9985      3.75 to 6.25 uA    pass
fs_1v62_125c         iref_corners         function.iref_ua         5.0246      3.75 to 6.25 uA    pass
ss_1v62_n40c_rclow   iref_corners         function.iref_ua         5.9003      3.75 to 6.25 uA    pass
ss_1v62_125c_rclow   iref_corners         function.iref_ua         5.9324      3.75 to 6.25 uA    pass
ff_1v98_n40c_rchigh  iref_corners         function.iref_ua         4.3545      3.75 to 6.25 uA    pass
ff_1v98_125c_rchigh  iref_corners         function.iref_ua         4.3767      3.75 to 6.25 uA    pass
ff_1v98_n40c_rclow   iref_corners         function.iref_ua         5.8034      3.75 to 6.25 uA    pass
ss_1v62_125c         iptat_slope_corners  function.iptat_per_k_na  8.003       7 to 10 nA/K       pass
ff_1v62_n40c         iptat_slope_corners  function.iptat_per_k_na  8.5522      7 to 10 nA/K       pass
ff_1v62_125c         iptat_slope_corners  function.iptat_per_k_na  7.8792      7 to 10 nA/K       pass
ff_1v98_n40c         iptat_slope_corners  function.iptat_per_k_na  8.5572      7 to 10 nA/K       pass
sf_1v62_n40c         iptat_slope_corners  function.iptat_per_k_na  8.6115      7 to 10 nA/K       pass
sf_1v62_125c         iptat_slope_corners  function.iptat_per_k_na  7.9343      7 to 10 nA/K       pass
fs_1v62_n40c         iptat_slope_corners  function.iptat_per_k_na  8.6262      7 to 10 nA/K       pass
fs_1v62_125c         iptat_slope_corners  function.iptat_per_k_na  7.9463      7 to 10 nA/K       pass
ss_1v62_n40c_rclow   iptat_slope_corners  function.iptat_per_k_na  10.18       7 to 10 nA/K       fail
ss_1v62_125c_rclow   iptat_slope_corners  function.iptat_per_k_na  9.385       7 to 10 nA/K       pass
ff_1v98_n40c_rchigh  iptat_slope_corners  function.iptat_per_k_na  7.5229      7 to 10 nA/K       pass
ff_1v98_125c_rchigh  iptat_slope_corners  function.iptat_per_k_na  6.9249      7 to 10 nA/K       fail
ff_1v98_n40c_rclow   iptat_slope_corners  function.iptat_per_k_na  10.026      7 to 10 nA/K       fail
ss_1v62_125c         power                function.p_uw            68.05       at most 120 uW     pass
ff_1v62_n40c         power                function.p_uw            49.597      at most 120 uW     pass
ff_1v62_125c         power                function.p_uw            67.212      at most 120 uW     pass
ff_1v98_n40c         power                function.p_uw            61.692      at most 120 uW     pass
sf_1v62_n40c         power                function.p_uw            49.349      at most 120 uW     pass
sf_1v62_125c         power                function.p_uw            67.265      at most 120 uW     pass
fs_1v62_n40c         power                function.p_uw            50.405      at most 120 uW     pass
fs_1v62_125c         power                function.p_uw            67.916      at most 120 uW     pass
ss_1v62_n40c_rclow   power                function.p_uw            58.638      at most 120 uW     pass
ss_1v62_125c_rclow   power                function.p_uw            79.399      at most 120 uW     pass
ff_1v98_n40c_rchigh  power                function.p_uw            54.428      at most 120 uW     pass
ff_1v98_125c_rchigh  power                function.p_uw            73.334      at most 120 uW     pass
ff_1v98_n40c_rclow   power                function.p_uw            71.97       at most 120 uW     pass
ss_1v62_125c         startup_settle       startup.settle_err_pct   0.00025986  at most 1 %        pass
ff_1v62_n40c         startup_settle       startup.settle_err_pct   5.5548e-05  at most 1 %        pass
ff_1v62_125c         startup_settle       startup.settle_err_pct   0.00038626  at most 1 %        pass
ff_1v98_n40c         startup_settle       startup.settle_err_pct   3.9328e-05  at most 1 %        pass
sf_1v62_n40c         startup_settle       startup.settle_err_pct   5.207e-05   at most 1 %        pass
sf_1v62_125c         startup_settle       startup.settle_err_pct   0.00036252  at most 1 %        pass
fs_1v62_n40c         startup_settle       startup.settle_err_pct   3.7973e-05  at most 1 %        pass
fs_1v62_125c         startup_settle       startup.settle_err_pct   0.00029531  at most 1 %        pass
ss_1v62_n40c_rclow   startup_settle       startup.settle_err_pct   5.4832e-06  at most 1 %        pass
ss_1v62_125c_rclow   startup_settle       startup.settle_err_pct   4.8084e-05  at most 1 %        pass
ff_1v98_n40c_rchigh  startup_settle       startup.settle_err_pct   0.00055147  at most 1 %        pass
ff_1v98_125c_rchigh  startup_settle       startup.settle_err_pct   0.0051051   at most 1 %        pass
ff_1v98_n40c_rclow   startup_settle       startup.settle_err_pct   5.8746e-06  at most 1 %        pass
ss_1v62_125c         startup_path         startup.kick_na          2.7652      at most 10 nA      pass
ff_1v62_n40c         startup_path         startup.kick_na          0.70609     at most 10 nA      pass
ff_1v62_125c         startup_path         startup.kick_na          3.4463      at most 10 nA      pass
ff_1v98_n40c         startup_path         startup.kick_na          0.78074     at most 10 nA      pass
sf_1v62_n40c         startup_path         startup.kick_na          0.29096     at most 10 nA      pass
sf_1v62_125c         startup_path         startup.kick_na          3.8036      at most 10 nA      pass
fs_1v62_n40c         startup_path         startup.kick_na          0.73624     at most 10 nA      pass
fs_1v62_125c         startup_path         startup.kick_na          2.9292      at most 10 nA      pass
ss_1v62_n40c_rclow   startup_path         startup.kick_na          0.23956     at most 10 nA      pass
ss_1v62_125c_rclow   startup_path         startup.kick_na          2.5201      at most 10 nA      pass
ff_1v98_n40c_rchigh  startup_path         startup.kick_na          0.97313     at most 10 nA      pass
ff_1v98_125c_rchigh  startup_path         startup.kick_na          4.3031      at most 10 nA      pass
ff_1v98_n40c_rclow   startup_path         startup.kick_na          0.65592     at most 10 nA      pass
ss_1v62_125c         startup_live         startup.iref_ua          5.0605      3.75 to 6.25 uA    pass
ff_1v62_n40c         startup_live         startup.iref_ua          4.9525      3.75 to 6.25 uA    pass
ff_1v62_125c         startup_live         startup.iref_ua          4.9785      3.75 to 6.25 uA    pass
ff_1v98_n40c         startup_live         startup.iref_ua          4.9531      3.75 to 6.25 uA    pass
sf_1v62_n40c         startup_live         startup.iref_ua          4.9846      3.75 to 6.25 uA    pass
sf_1v62_125c         startup_live         startup.iref_ua          5.0112      3.75 to 6.25 uA    pass
fs_1v62_n40c         startup_live         startup.iref_ua          4.9985      3.75 to 6.25 uA    pass
fs_1v62_125c         startup_live         startup.iref_ua          5.0246      3.75 to 6.25 uA    pass
ss_1v62_n40c_rclow   startup_live         startup.iref_ua          5.9003      3.75 to 6.25 uA    pass
ss_1v62_125c_rclow   startup_live         startup.iref_ua          5.9324      3.75 to 6.25 uA    pass
ff_1v98_n40c_rchigh  startup_live         startup.iref_ua          4.3545      3.75 to 6.25 uA    pass
ff_1v98_125c_rchigh  startup_live         startup.iref_ua          4.3767      3.75 to 6.25 uA    pass
ff_1v98_n40c_rclow   startup_live         startup.iref_ua          5.8034      3.75 to 6.25 uA    pass
ss_1v62_125c         iref_line            line.iref_shift_pct      0.027698    at most 1 %        pass
ff_1v62_n40c         iref_line            line.iref_shift_pct      0.012212    at most 1 %        pass
ff_1v62_125c         iref_line            line.iref_shift_pct      0.028442    at most 1 %        pass
ff_1v98_n40c         iref_line            line.iref_shift_pct      0.012212    at most 1 %        pass
sf_1v62_n40c         iref_line            line.iref_shift_pct      0.0073306   at most 1 %        pass
sf_1v62_125c         iref_line            line.iref_shift_pct      0.027304    at most 1 %        pass
fs_1v62_n40c         iref_line            line.iref_shift_pct      0.012247    at most 1 %        pass
fs_1v62_125c         iref_line            line.iref_shift_pct      0.031321    at most 1 %        pass
ss_1v62_n40c_rclow   iref_line            line.iref_shift_pct      0.0108      at most 1 %        pass
ss_1v62_125c_rclow   iref_line            line.iref_shift_pct      0.027905    at most 1 %        pass
ff_1v98_n40c_rchigh  iref_line            line.iref_shift_pct      0.0099219   at most 1 %        pass
ff_1v98_125c_rchigh  iref_line            line.iref_shift_pct      0.028417    at most 1 %        pass
ff_1v98_n40c_rclow   iref_line            line.iref_shift_pct      0.014714    at most 1 %        pass
ss_1v62_125c         testpin_match        testpin.match_pct        0.098499    at most 1 %        pass
ff_1v62_n40c         testpin_match        testpin.match_pct        0.15564     at most 1 %        pass
ff_1v62_125c         testpin_match        testpin.match_pct        0.096779    at most 1 %        pass
ff_1v98_n40c         testpin_match        testpin.match_pct        0.11033     at most 1 %        pass
sf_1v62_n40c         testpin_match        testpin.match_pct        0.19837     at most 1 %        pass
sf_1v62_125c         testpin_match        testpin.match_pct        0.088541    at most 1 %        pass
fs_1v62_n40c         testpin_match        testpin.match_pct        0.14906     at most 1 %        pass
fs_1v62_125c         testpin_match        testpin.match_pct        0.11732     at most 1 %        pass
ss_1v62_n40c_rclow   testpin_match        testpin.match_pct        0.17336     at most 1 %        pass
ss_1v62_125c_rclow   testpin_match        testpin.match_pct        0.10895     at most 1 %        pass
ff_1v98_n40c_rchigh  testpin_match        testpin.match_pct        0.11997     at most 1 %        pass
ff_1v98_125c_rchigh  testpin_match        testpin.match_pct        0.045231    at most 1 %        pass
ff_1v98_n40c_rclow   testpin_match        testpin.match_pct        0.099056    at most 1 %        pass
ss_1v62_125c         pm_ptat              loop.pm_ptat_deg         70.098      at least 45 deg    pass
ff_1v62_n40c         pm_ptat              loop.pm_ptat_deg         63.691      at least 45 deg    pass
ff_1v62_125c         pm_ptat              loop.pm_ptat_deg         67.581      at least 45 deg    pass
ff_1v98_n40c         pm_ptat              loop.pm_ptat_deg         64.252      at least 45 deg    pass
sf_1v62_n40c         pm_ptat              loop.pm_ptat_deg         66.129      at least 45 deg    pass
sf_1v62_125c         pm_ptat              loop.pm_ptat_deg         69.585      at least 45 deg    pass
fs_1v62_n40c         pm_ptat              loop.pm_ptat_deg         63.825      at least 45 deg    pass
fs_1v62_125c         pm_ptat              loop.pm_ptat_deg         68.18       at least 45 deg    pass
ss_1v62_n40c_rclow   pm_ptat              loop.pm_ptat_deg         63.6        at least 45 deg    pass
ss_1v62_125c_rclow   pm_ptat              loop.pm_ptat_deg         66.889      at least 45 deg    pass
ff_1v98_n40c_rchigh  pm_ptat              loop.pm_ptat_deg         66.753      at least 45 deg    pass
ff_1v98_125c_rchigh  pm_ptat              loop.pm_ptat_deg         70.517      at least 45 deg    pass
ff_1v98_n40c_rclow   pm_ptat              loop.pm_ptat_deg         61.499      at least 45 deg    pass
ss_1v62_125c         pm_veb               loop.pm_veb_deg          84.483      at least 45 deg    pass
ff_1v62_n40c         pm_veb               loop.pm_veb_deg          71.053      at least 45 deg    pass
ff_1v62_125c         pm_veb               loop.pm_veb_deg          81.578      at least 45 deg    pass
ff_1v98_n40c         pm_veb               loop.pm_veb_deg          71.192      at least 45 deg    pass
sf_1v62_n40c         pm_veb               loop.pm_veb_deg          69.076      at least 45 deg    pass
sf_1v62_125c         pm_veb               loop.pm_veb_deg          83.266      at least 45 deg    pass
fs_1v62_n40c         pm_veb               loop.pm_veb_deg          74.085      at least 45 deg    pass
fs_1v62_125c         pm_veb               loop.pm_veb_deg          80.916      at least 45 deg    pass
ss_1v62_n40c_rclow   pm_veb               loop.pm_veb_deg          69.971      at least 45 deg    pass
ss_1v62_125c_rclow   pm_veb               loop.pm_veb_deg          78.745      at least 45 deg    pass
ff_1v98_n40c_rchigh  pm_veb               loop.pm_veb_deg          73.567      at least 45 deg    pass
ff_1v98_125c_rchigh  pm_veb               loop.pm_veb_deg          87.177      at least 45 deg    pass
ff_1v98_n40c_rclow   pm_veb               loop.pm_veb_deg          67.112      at least 45 deg    pass
ss_1v62_125c         por_trip             por.trip_v               1.3986      1.3 to 1.5 V       pass
ff_1v62_n40c         por_trip             por.trip_v               1.398       1.3 to 1.5 V       pass
ff_1v62_125c         por_trip             por.trip_v               1.3985      1.3 to 1.5 V       pass
ff_1v98_n40c         por_trip             por.trip_v               1.3993      1.3 to 1.5 V       pass
sf_1v62_n40c         por_trip             por.trip_v               1.4173      1.3 to 1.5 V       pass
sf_1v62_125c         por_trip             por.trip_v               1.3959      1.3 to 1.5 V       pass
fs_1v62_n40c         por_trip             por.trip_v               1.3979      1.3 to 1.5 V       pass
fs_1v62_125c         por_trip             por.trip_v               1.4018      1.3 to 1.5 V       pass
ss_1v62_n40c_rclow   por_trip             por.trip_v               1.4004      1.3 to 1.5 V       pass
ss_1v62_125c_rclow   por_trip             por.trip_v               1.3988      1.3 to 1.5 V       pass
ff_1v98_n40c_rchigh  por_trip             por.trip_v               1.3997      1.3 to 1.5 V       pass
ff_1v98_125c_rchigh  por_trip             por.trip_v               1.4009      1.3 to 1.5 V       pass
ff_1v98_n40c_rclow   por_trip             por.trip_v               1.3993      1.3 to 1.5 V       pass
ss_1v62_125c         por_pulse            por.pulse_us             3.3728      2.3 to 4.7 us      pass
ff_1v62_n40c         por_pulse            por.pulse_us             3.305       2.3 to 4.7 us      pass
ff_1v62_125c         por_pulse            por.pulse_us             3.5536      2.3 to 4.7 us      pass
ff_1v98_n40c         por_pulse            por.pulse_us             3.3154      2.3 to 4.7 us      pass
sf_1v62_n40c         por_pulse            por.pulse_us             3.0791      2.3 to 4.7 us      pass
sf_1v62_125c         por_pulse            por.pulse_us             3.4449      2.3 to 4.7 us      pass
fs_1v62_n40c         por_pulse            por.pulse_us             3.2362      2.3 to 4.7 us      pass
fs_1v62_125c         por_pulse            por.pulse_us             3.4752      2.3 to 4.7 us      pass
ss_1v62_n40c_rclow   por_pulse            por.pulse_us             2.4079      2.3 to 4.7 us      pass
ss_1v62_125c_rclow   por_pulse            por.pulse_us             2.5557      2.3 to 4.7 us      pass
ff_1v98_n40c_rchigh  por_pulse            por.pulse_us             4.2237      2.3 to 4.7 us      pass
ff_1v98_125c_rchigh  por_pulse            por.pulse_us             4.5517      2.3 to 4.7 us      pass
ff_1v98_n40c_rclow   por_pulse            por.pulse_us             2.51        2.3 to 4.7 us      pass
ss_1v62_125c         por_rst_pulse        por.rst_pulse_us         3.353       2.3 to 4.7 us      pass
ff_1v62_n40c         por_rst_pulse        por.rst_pulse_us         3.2907      2.3 to 4.7 us      pass
ff_1v62_125c         por_rst_pulse        por.rst_pulse_us         3.5891      2.3 to 4.7 us      pass
ff_1v98_n40c         por_rst_pulse        por.rst_pulse_us         3.219       2.3 to 4.7 us      pass
sf_1v62_n40c         por_rst_pulse        por.rst_pulse_us         3.2405      2.3 to 4.7 us      pass
sf_1v62_125c         por_rst_pulse        por.rst_pulse_us         3.5122      2.3 to 4.7 us      pass
fs_1v62_n40c         por_rst_pulse        por.rst_pulse_us         3.1954      2.3 to 4.7 us      pass
fs_1v62_125c         por_rst_pulse        por.rst_pulse_us         3.4816      2.3 to 4.7 us      pass
ss_1v62_n40c_rclow   por_rst_pulse        por.rst_pulse_us         2.381       2.3 to 4.7 us      pass
ss_1v62_125c_rclow   por_rst_pulse        por.rst_pulse_us         2.5863      2.3 to 4.7 us      pass
ff_1v98_n40c_rchigh  por_rst_pulse        por.rst_pulse_us         4.0986      2.3 to 4.7 us      pass
ff_1v98_125c_rchigh  por_rst_pulse        por.rst_pulse_us         4.5239      2.3 to 4.7 us      pass
ff_1v98_n40c_rclow   por_rst_pulse        por.rst_pulse_us         2.4358      2.3 to 4.7 us      pass
ss_1v62_125c         por_idle             por.idle_na              1.956       at most 4 nA       pass
ff_1v62_n40c         por_idle             por.idle_na              0.16382     at most 4 nA       pass
ff_1v62_125c         por_idle             por.idle_na              2.8968      at most 4 nA       pass
ff_1v98_n40c         por_idle             por.idle_na              0.26055     at most 4 nA       pass
sf_1v62_n40c         por_idle             por.idle_na              0.14733     at most 4 nA       pass
sf_1v62_125c         por_idle             por.idle_na              2.8761      at most 4 nA       pass
fs_1v62_n40c         por_idle             por.idle_na              0.16675     at most 4 nA       pass
fs_1v62_125c         por_idle             por.idle_na              2.6135      at most 4 nA       pass
ss_1v62_n40c_rclow   por_idle             por.idle_na              0.14593     at most 4 nA       pass
ss_1v62_125c_rclow   por_idle             por.idle_na              1.9546      at most 4 nA       pass
ff_1v98_n40c_rchigh  por_idle             por.idle_na              0.26011     at most 4 nA       pass
ff_1v98_125c_rchigh  por_idle             por.idle_na              3.108       at most 4 nA       pass
ff_1v98_n40c_rclow   por_idle             por.idle_na              0.26102     at most 4 nA       pass
ss_1v62_125c         por_hold             por.hold_mv              7.845       at most 20 mV      pass
ff_1v62_n40c         por_hold             por.hold_mv              6.761       at most 20 mV      pass
ff_1v62_125c         por_hold             por.hold_mv              7.137       at most 20 mV      pass
ff_1v98_n40c         por_hold             por.hold_mv              4.336       at most 20 mV      pass
sf_1v62_n40c         por_hold             por.hold_mv              7.869       at most 20 mV      pass
sf_1v62_125c         por_hold             por.hold_mv              8.022       at most 20 mV      pass
fs_1v62_n40c         por_hold             por.hold_mv              6.494       at most 20 mV      pass
fs_1v62_125c         por_hold             por.hold_mv              7.008       at most 20 mV      pass
ss_1v62_n40c_rclow   por_hold             por.hold_mv              7.484       at most 20 mV      pass
ss_1v62_125c_rclow   por_hold             por.hold_mv              7.845       at most 20 mV      pass
ff_1v98_n40c_rchigh  por_hold             por.hold_mv              4.336       at most 20 mV      pass
ff_1v98_125c_rchigh  por_hold             por.hold_mv              5.372       at most 20 mV      pass
ff_1v98_n40c_rclow   por_hold             por.hold_mv              4.336       at most 20 mV      pass
ss_1v62_125c         porn_on_release      por.porn_rst_min_v       1.6189      at least 1.45 V    pass
ff_1v62_n40c         porn_on_release      por.porn_rst_min_v       1.6187      at least 1.45 V    pass
ff_1v62_125c         porn_on_release      por.porn_rst_min_v       1.6187      at least 1.45 V    pass
ff_1v98_n40c         porn_on_release      por.porn_rst_min_v       1.9777      at least 1.45 V    pass
sf_1v62_n40c         porn_on_release      por.porn_rst_min_v       1.619       at least 1.45 V    pass
sf_1v62_125c         porn_on_release      por.porn_rst_min_v       1.6188      at least 1.45 V    pass
fs_1v62_n40c         porn_on_release      por.porn_rst_min_v       1.6187      at least 1.45 V    pass
fs_1v62_125c         porn_on_release      por.porn_rst_min_v       1.6187      at least 1.45 V    pass
ss_1v62_n40c_rclow   porn_on_release      por.porn_rst_min_v       1.6189      at least 1.45 V    pass
ss_1v62_125c_rclow   porn_on_release      por.porn_rst_min_v       1.6189      at least 1.45 V    pass
ff_1v98_n40c_rchigh  porn_on_release      por.porn_rst_min_v       1.9777      at least 1.45 V    pass
ff_1v98_125c_rchigh  porn_on_release      por.porn_rst_min_v       1.978       at least 1.45 V    pass
ff_1v98_n40c_rclow   porn_on_release      por.porn_rst_min_v       1.9777      at least 1.45 V    pass
ss_1v62_125c         startup_dip          startup.iref_dip_pct     96.204      at least 50 %      pass
ff_1v62_n40c         startup_dip          startup.iref_dip_pct     82.292      at least 50 %      pass
ff_1v62_125c         startup_dip          startup.iref_dip_pct     95.053      at least 50 %      pass
ff_1v98_n40c         startup_dip          startup.iref_dip_pct     70.83       at least 50 %      pass
sf_1v62_n40c         startup_dip          startup.iref_dip_pct     81.144      at least 50 %      pass
sf_1v62_125c         startup_dip          startup.iref_dip_pct     94.942      at least 50 %      pass
fs_1v62_n40c         startup_dip          startup.iref_dip_pct     85.834      at least 50 %      pass
fs_1v62_125c         startup_dip          startup.iref_dip_pct     96.188      at least 50 %      pass
ss_1v62_n40c_rclow   startup_dip          startup.iref_dip_pct     84.168      at least 50 %      pass
ss_1v62_125c_rclow   startup_dip          startup.iref_dip_pct     95.909      at least 50 %      pass
ff_1v98_n40c_rchigh  startup_dip          startup.iref_dip_pct     70.736      at least 50 %      pass
ff_1v98_125c_rchigh  startup_dip          startup.iref_dip_pct     93.045      at least 50 %      pass
ff_1v98_n40c_rclow   startup_dip          startup.iref_dip_pct     70.851      at least 50 %      pass
ss_1v62_125c         startup_dip_cold     startup.iref_dip_pct     96.204      at least 50 %      pass
ff_1v62_n40c         startup_dip_cold     startup.iref_dip_pct     82.292      at least 50 %      pass
ff_1v62_125c         startup_dip_cold     startup.iref_dip_pct     95.053      at least 50 %      pass
ff_1v98_n40c         startup_dip_cold     startup.iref_dip_pct     70.83       at least 50 %      pass
sf_1v62_n40c         startup_dip_cold     startup.iref_dip_pct     81.144      at least 50 %      pass
sf_1v62_125c         startup_dip_cold     startup.iref_dip_pct     94.942      at least 50 %      pass
fs_1v62_n40c         startup_dip_cold     startup.iref_dip_pct     85.834      at least 50 %      pass
fs_1v62_125c         startup_dip_cold     startup.iref_dip_pct     96.188      at least 50 %      pass
ss_1v62_n40c_rclow   startup_dip_cold     startup.iref_dip_pct     84.168      at least 50 %      pass
ss_1v62_125c_rclow   startup_dip_cold     startup.iref_dip_pct     95.909      at least 50 %      pass
ff_1v98_n40c_rchigh  startup_dip_cold     startup.iref_dip_pct     70.736      at least 50 %      pass
ff_1v98_125c_rchigh  startup_dip_cold     startup.iref_dip_pct     93.045      at least 50 %      pass
ff_1v98_n40c_rclow   startup_dip_cold     startup.iref_dip_pct     70.851      at least 50 %      pass
ss_1v62_125c         start_cold           function.iref_ua         5.0605      3.75 to 6.25 uA    pass
ff_1v62_n40c         start_cold           function.iref_ua         4.9525      3.75 to 6.25 uA    pass
ff_1v62_125c         start_cold           function.iref_ua         4.9785      3.75 to 6.25 uA    pass
ff_1v98_n40c         start_cold           function.iref_ua         4.9531      3.75 to 6.25 uA    pass
sf_1v62_n40c         start_cold           function.iref_ua         4.9846      3.75 to 6.25 uA    pass
sf_1v62_125c         start_cold           function.iref_ua         5.0112      3.75 to 6.25 uA    pass
fs_1v62_n40c         start_cold           function.iref_ua         4.9985      3.75 to 6.25 uA    pass
fs_1v62_125c         start_cold           function.iref_ua         5.0246      3.75 to 6.25 uA    pass
ss_1v62_n40c_rclow   start_cold           function.iref_ua         5.9003      3.75 to 6.25 uA    pass
ss_1v62_125c_rclow   start_cold           function.iref_ua         5.9324      3.75 to 6.25 uA    pass
ff_1v98_n40c_rchigh  start_cold           function.iref_ua         4.3545      3.75 to 6.25 uA    pass
ff_1v98_125c_rchigh  start_cold           function.iref_ua         4.3767      3.75 to 6.25 uA    pass
ff_1v98_n40c_rclow   start_cold           function.iref_ua         5.8034      3.75 to 6.25 uA    pass
ss_1v62_125c         vos_p                function.vos_p_mv        0.053387    at most 0.3 mV     pass
ff_1v62_n40c         vos_p                function.vos_p_mv        0.058398    at most 0.3 mV     pass
ff_1v62_125c         vos_p                function.vos_p_mv        0.070957    at most 0.3 mV     pass
ff_1v98_n40c         vos_p                function.vos_p_mv        0.08822     at most 0.3 mV     pass
sf_1v62_n40c         vos_p                function.vos_p_mv        0.042115    at most 0.3 mV     pass
sf_1v62_125c         vos_p                function.vos_p_mv        0.048548    at most 0.3 mV     pass
fs_1v62_n40c         vos_p                function.vos_p_mv        0.07179     at most 0.3 mV     pass
fs_1v62_125c         vos_p                function.vos_p_mv        0.089102    at most 0.3 mV     pass
ss_1v62_n40c_rclow   vos_p                function.vos_p_mv        0.048851    at most 0.3 mV     pass
ss_1v62_125c_rclow   vos_p                function.vos_p_mv        0.048496    at most 0.3 mV     pass
ff_1v98_n40c_rchigh  vos_p                function.vos_p_mv        0.089925    at most 0.3 mV     pass
ff_1v98_125c_rchigh  vos_p                function.vos_p_mv        0.10187     at most 0.3 mV     pass
ff_1v98_n40c_rclow   vos_p                function.vos_p_mv        0.085896    at most 0.3 mV     pass
===================  ===================  =======================  ==========  =================  =======

.. include:: crossings_analysis.rst

Supply dips
-----------

The whole circuit is also taken through dips of its supply at the slow and fast corners. That record
is written by ``make brownout`` and is kept in its own file, included here.

.. include:: brownout.rst

Power-up after a power-down
---------------------------

The whole circuit is also powered up after its supply has fallen to zero at different rates and stayed
off for different times, at the slow corner. That record is written by ``make powercycle`` and is kept in
its own file, included here.

.. include:: powercycle.rst
