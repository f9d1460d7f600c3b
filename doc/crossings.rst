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
of every other block. signoff's verdict on the whole run is FAIL, and 36 of 234 items fail.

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
``por_rst_pulse`` and ``por_idle`` set their own temperatures (-40 and 125 C) in the sign-off. These
are dropped here, because they would override the temperature of the crossing.

The start-up rows ``startup_settle``, ``startup_path`` and ``startup_live`` run at ``ramp = 10u``
only.

The rows ``startup_settle``, ``startup_path``, ``startup_live`` and ``por_trip`` are judged over
mismatch samples in the sign-off and on one run without mismatch here.

``iref_sigma`` is left out, because its sigma/mean statistic needs mismatch samples.

Results
-------

===================  ===================  =======================  ==========  =================  =======
crossing             row                  figure                   value       limit              verdict
===================  ===================  =======================  ==========  =================  =======
ss_1v62_125c         iptat_typ            function.iptat_ua        3.1864      2.425 to 2.575 uA  fail
ff_1v62_n40c         iptat_typ            function.iptat_ua        1.9939      2.425 to 2.575 uA  fail
ff_1v62_125c         iptat_typ            function.iptat_ua        3.1371      2.425 to 2.575 uA  fail
ff_1v98_n40c         iptat_typ            function.iptat_ua        0.00381     2.425 to 2.575 uA  fail
sf_1v62_n40c         iptat_typ            function.iptat_ua        2.0078      2.425 to 2.575 uA  fail
sf_1v62_125c         iptat_typ            function.iptat_ua        3.159       2.425 to 2.575 uA  fail
fs_1v62_n40c         iptat_typ            function.iptat_ua        2.0112      2.425 to 2.575 uA  fail
fs_1v62_125c         iptat_typ            function.iptat_ua        3.1638      2.425 to 2.575 uA  fail
ss_1v62_n40c_rclow   iptat_typ            function.iptat_ua        2.3734      2.425 to 2.575 uA  fail
ss_1v62_125c_rclow   iptat_typ            function.iptat_ua        3.7366      2.425 to 2.575 uA  fail
ff_1v98_n40c_rchigh  iptat_typ            function.iptat_ua        0.00077217  2.425 to 2.575 uA  fail
ff_1v98_125c_rchigh  iptat_typ            function.iptat_ua        2.7572      2.425 to 2.575 uA  fail
ff_1v98_n40c_rclow   iptat_typ            function.iptat_ua        2.3375      2.425 to 2.575 uA  fail
ss_1v62_125c         iref_typ             function.iref_ua         5.0605      4.85 to 5.15 uA    pass
ff_1v62_n40c         iref_typ             function.iref_ua         4.9525      4.85 to 5.15 uA    pass
ff_1v62_125c         iref_typ             function.iref_ua         4.9785      4.85 to 5.15 uA    pass
ff_1v98_n40c         iref_typ             function.iref_ua         0.0047026   4.85 to 5.15 uA    fail
sf_1v62_n40c         iref_typ             function.iref_ua         4.9846      4.85 to 5.15 uA    pass
sf_1v62_125c         iref_typ             function.iref_ua         5.0112      4.85 to 5.15 uA    pass
fs_1v62_n40c         iref_typ             function.iref_ua         4.9985      4.85 to 5.15 uA    pass
fs_1v62_125c         iref_typ             function.iref_ua         5.0246      4.85 to 5.15 uA    pass
ss_1v62_n40c_rclow   iref_typ             function.iref_ua         5.9003      4.85 to 5.15 uA    fail
ss_1v62_125c_rclow   iref_typ             function.iref_ua         5.9324      4.85 to 5.15 uA    fail
ff_1v98_n40c_rchigh  iref_typ             function.iref_ua         0.00099609  4.85 to 5.15 uA    fail
ff_1v98_125c_rchigh  iref_typ             function.iref_ua         4.3767      4.85 to 5.15 uA    fail
ff_1v98_n40c_rclow   iref_typ             function.iref_ua         5.8034      4.85 to 5.15 uA    fail
ss_1v62_125c         iref_corners         function.iref_ua         5.0605      3.75 to 6.25 uA    pass
ff_1v62_n40c         iref_corners         function.iref_ua         4.9525      3.75 to 6.25 uA    pass
ff_1v62_125c         iref_corners         function.iref_ua         4.9785      3.75 to 6.25 uA    pass
ff_1v98_n40c         iref_corners         function.iref_ua         0.0047026   3.75 to 6.25 uA    fail
sf_1v62_n40c         iref_corners         function.iref_ua         4.9846      3.75 to 6.25 uA    pass
sf_1v62_125c         iref_corners         function.iref_ua         5.0112      3.75 to 6.25 uA    pass
fs_1v62_n40c         iref_corners         function.iref_ua         4.9985      3.75 to 6.25 uA    pass
fs_1v62_125c         iref_corners         function.iref_ua         5.0246      3.75 to 6.25 uA    pass
ss_1v62_n40c_rclow   iref_corners         function.iref_ua         5.9003      3.75 to 6.25 uA    pass
ss_1v62_125c_rclow   iref_corners         function.iref_ua         5.9324      3.75 to 6.25 uA    pass
ff_1v98_n40c_rchigh  iref_corners         function.iref_ua         0.00099609  3.75 to 6.25 uA    fail
ff_1v98_125c_rchigh  iref_corners         function.iref_ua         4.3767      3.75 to 6.25 uA    pass
ff_1v98_n40c_rclow   iref_corners         function.iref_ua         5.8034      3.75 to 6.25 uA    pass
ss_1v62_125c         iptat_slope_corners  function.iptat_per_k_na  8.003       7 to 10 nA/K       pass
ff_1v62_n40c         iptat_slope_corners  function.iptat_per_k_na  8.5522      7 to 10 nA/K       pass
ff_1v62_125c         iptat_slope_corners  function.iptat_per_k_na  7.8792      7 to 10 nA/K       pass
ff_1v98_n40c         iptat_slope_corners  function.iptat_per_k_na  0.016341    7 to 10 nA/K       fail
sf_1v62_n40c         iptat_slope_corners  function.iptat_per_k_na  8.6115      7 to 10 nA/K       pass
sf_1v62_125c         iptat_slope_corners  function.iptat_per_k_na  7.9343      7 to 10 nA/K       pass
fs_1v62_n40c         iptat_slope_corners  function.iptat_per_k_na  8.6262      7 to 10 nA/K       pass
fs_1v62_125c         iptat_slope_corners  function.iptat_per_k_na  7.9463      7 to 10 nA/K       pass
ss_1v62_n40c_rclow   iptat_slope_corners  function.iptat_per_k_na  10.18       7 to 10 nA/K       fail
ss_1v62_125c_rclow   iptat_slope_corners  function.iptat_per_k_na  9.385       7 to 10 nA/K       pass
ff_1v98_n40c_rchigh  iptat_slope_corners  function.iptat_per_k_na  0.0033119   7 to 10 nA/K       fail
ff_1v98_125c_rchigh  iptat_slope_corners  function.iptat_per_k_na  6.9249      7 to 10 nA/K       fail
ff_1v98_n40c_rclow   iptat_slope_corners  function.iptat_per_k_na  10.026      7 to 10 nA/K       fail
ss_1v62_125c         power                function.p_uw            68.049      at most 120 uW     pass
ff_1v62_n40c         power                function.p_uw            49.596      at most 120 uW     pass
ff_1v62_125c         power                function.p_uw            67.21       at most 120 uW     pass
ff_1v98_n40c         power                function.p_uw            0.13664     at most 120 uW     pass
sf_1v62_n40c         power                function.p_uw            49.349      at most 120 uW     pass
sf_1v62_125c         power                function.p_uw            67.264      at most 120 uW     pass
fs_1v62_n40c         power                function.p_uw            50.404      at most 120 uW     pass
fs_1v62_125c         power                function.p_uw            67.915      at most 120 uW     pass
ss_1v62_n40c_rclow   power                function.p_uw            58.638      at most 120 uW     pass
ss_1v62_125c_rclow   power                function.p_uw            79.398      at most 120 uW     pass
ff_1v98_n40c_rchigh  power                function.p_uw            none        at most 120 uW     fail
ff_1v98_125c_rchigh  power                function.p_uw            73.333      at most 120 uW     pass
ff_1v98_n40c_rclow   power                function.p_uw            71.97       at most 120 uW     pass
ss_1v62_125c         startup_settle       startup.settle_err_pct   2.8362e-08  at most 1 %        pass
ff_1v62_n40c         startup_settle       startup.settle_err_pct   3.2098e-07  at most 1 %        pass
ff_1v62_125c         startup_settle       startup.settle_err_pct   7.1767e-09  at most 1 %        pass
ff_1v98_n40c         startup_settle       startup.settle_err_pct   100         at most 1 %        fail
sf_1v62_n40c         startup_settle       startup.settle_err_pct   2.7711e-08  at most 1 %        pass
sf_1v62_125c         startup_settle       startup.settle_err_pct   2.2809e-08  at most 1 %        pass
fs_1v62_n40c         startup_settle       startup.settle_err_pct   3.7914e-08  at most 1 %        pass
fs_1v62_125c         startup_settle       startup.settle_err_pct   3.0121e-08  at most 1 %        pass
ss_1v62_n40c_rclow   startup_settle       startup.settle_err_pct   8.4413e-09  at most 1 %        pass
ss_1v62_125c_rclow   startup_settle       startup.settle_err_pct   4.8925e-09  at most 1 %        pass
ff_1v98_n40c_rchigh  startup_settle       startup.settle_err_pct   100         at most 1 %        fail
ff_1v98_125c_rchigh  startup_settle       startup.settle_err_pct   4.7353e-06  at most 1 %        pass
ff_1v98_n40c_rclow   startup_settle       startup.settle_err_pct   4.6649e-08  at most 1 %        pass
ss_1v62_125c         startup_path         startup.kick_na          1.288       at most 10 nA      pass
ff_1v62_n40c         startup_path         startup.kick_na          0.067035    at most 10 nA      pass
ff_1v62_125c         startup_path         startup.kick_na          1.5259      at most 10 nA      pass
ff_1v98_n40c         startup_path         startup.kick_na          0.18973     at most 10 nA      pass
sf_1v62_n40c         startup_path         startup.kick_na          0.066605    at most 10 nA      pass
sf_1v62_125c         startup_path         startup.kick_na          1.7669      at most 10 nA      pass
fs_1v62_n40c         startup_path         startup.kick_na          0.06656     at most 10 nA      pass
fs_1v62_125c         startup_path         startup.kick_na          1.2415      at most 10 nA      pass
ss_1v62_n40c_rclow   startup_path         startup.kick_na          0.066146    at most 10 nA      pass
ss_1v62_125c_rclow   startup_path         startup.kick_na          1.2879      at most 10 nA      pass
ff_1v98_n40c_rchigh  startup_path         startup.kick_na          0.20739     at most 10 nA      pass
ff_1v98_125c_rchigh  startup_path         startup.kick_na          1.6127      at most 10 nA      pass
ff_1v98_n40c_rclow   startup_path         startup.kick_na          0.13258     at most 10 nA      pass
ss_1v62_125c         startup_live         startup.iref_ua          5.0605      3.75 to 6.25 uA    pass
ff_1v62_n40c         startup_live         startup.iref_ua          4.9525      3.75 to 6.25 uA    pass
ff_1v62_125c         startup_live         startup.iref_ua          4.9785      3.75 to 6.25 uA    pass
ff_1v98_n40c         startup_live         startup.iref_ua          0.0078956   3.75 to 6.25 uA    fail
sf_1v62_n40c         startup_live         startup.iref_ua          4.9846      3.75 to 6.25 uA    pass
sf_1v62_125c         startup_live         startup.iref_ua          5.0112      3.75 to 6.25 uA    pass
fs_1v62_n40c         startup_live         startup.iref_ua          4.9985      3.75 to 6.25 uA    pass
fs_1v62_125c         startup_live         startup.iref_ua          5.0246      3.75 to 6.25 uA    pass
ss_1v62_n40c_rclow   startup_live         startup.iref_ua          5.9003      3.75 to 6.25 uA    pass
ss_1v62_125c_rclow   startup_live         startup.iref_ua          5.9324      3.75 to 6.25 uA    pass
ff_1v98_n40c_rchigh  startup_live         startup.iref_ua          0.00071153  3.75 to 6.25 uA    fail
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
ss_1v62_125c         testpin_match        testpin.match_pct        0.0985      at most 1 %        pass
ff_1v62_n40c         testpin_match        testpin.match_pct        0.15564     at most 1 %        pass
ff_1v62_125c         testpin_match        testpin.match_pct        0.09678     at most 1 %        pass
ff_1v98_n40c         testpin_match        testpin.match_pct        1.0538e+05  at most 1 %        fail
sf_1v62_n40c         testpin_match        testpin.match_pct        0.19838     at most 1 %        pass
sf_1v62_125c         testpin_match        testpin.match_pct        0.088543    at most 1 %        pass
fs_1v62_n40c         testpin_match        testpin.match_pct        0.14906     at most 1 %        pass
fs_1v62_125c         testpin_match        testpin.match_pct        0.11733     at most 1 %        pass
ss_1v62_n40c_rclow   testpin_match        testpin.match_pct        0.17336     at most 1 %        pass
ss_1v62_125c_rclow   testpin_match        testpin.match_pct        0.10895     at most 1 %        pass
ff_1v98_n40c_rchigh  testpin_match        testpin.match_pct        70.564      at most 1 %        fail
ff_1v98_125c_rchigh  testpin_match        testpin.match_pct        0.045237    at most 1 %        pass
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
ss_1v62_125c         por_trip             por.trip_v               1.398       1.3 to 1.5 V       pass
ff_1v62_n40c         por_trip             por.trip_v               1.3974      1.3 to 1.5 V       pass
ff_1v62_125c         por_trip             por.trip_v               1.398       1.3 to 1.5 V       pass
ff_1v98_n40c         por_trip             por.trip_v               1.3987      1.3 to 1.5 V       pass
sf_1v62_n40c         por_trip             por.trip_v               1.4162      1.3 to 1.5 V       pass
sf_1v62_125c         por_trip             por.trip_v               1.3953      1.3 to 1.5 V       pass
fs_1v62_n40c         por_trip             por.trip_v               1.3974      1.3 to 1.5 V       pass
fs_1v62_125c         por_trip             por.trip_v               1.4013      1.3 to 1.5 V       pass
ss_1v62_n40c_rclow   por_trip             por.trip_v               1.3996      1.3 to 1.5 V       pass
ss_1v62_125c_rclow   por_trip             por.trip_v               1.3981      1.3 to 1.5 V       pass
ff_1v98_n40c_rchigh  por_trip             por.trip_v               1.3991      1.3 to 1.5 V       pass
ff_1v98_125c_rchigh  por_trip             por.trip_v               1.4004      1.3 to 1.5 V       pass
ff_1v98_n40c_rclow   por_trip             por.trip_v               1.3986      1.3 to 1.5 V       pass
ss_1v62_125c         por_pulse            por.pulse_us             3.1987      2 to 5 us          pass
ff_1v62_n40c         por_pulse            por.pulse_us             2.765       2 to 5 us          pass
ff_1v62_125c         por_pulse            por.pulse_us             3.2872      2 to 5 us          pass
ff_1v98_n40c         por_pulse            por.pulse_us             2.7635      2 to 5 us          pass
sf_1v62_n40c         por_pulse            por.pulse_us             2.4011      2 to 5 us          pass
sf_1v62_125c         por_pulse            por.pulse_us             2.8551      2 to 5 us          pass
fs_1v62_n40c         por_pulse            por.pulse_us             3.1534      2 to 5 us          pass
fs_1v62_125c         por_pulse            por.pulse_us             3.654       2 to 5 us          pass
ss_1v62_n40c_rclow   por_pulse            por.pulse_us             2.2769      2 to 5 us          pass
ss_1v62_125c_rclow   por_pulse            por.pulse_us             2.4327      2 to 5 us          pass
ff_1v98_n40c_rchigh  por_pulse            por.pulse_us             3.4614      2 to 5 us          pass
ff_1v98_125c_rchigh  por_pulse            por.pulse_us             4.2066      2 to 5 us          pass
ff_1v98_n40c_rclow   por_pulse            por.pulse_us             2.1338      2 to 5 us          pass
ss_1v62_125c         por_rst_pulse        por.rst_pulse_us         3.1698      2 to 5 us          pass
ff_1v62_n40c         por_rst_pulse        por.rst_pulse_us         2.5774      2 to 5 us          pass
ff_1v62_125c         por_rst_pulse        por.rst_pulse_us         3.3139      2 to 5 us          pass
ff_1v98_n40c         por_rst_pulse        por.rst_pulse_us         2.6546      2 to 5 us          pass
sf_1v62_n40c         por_rst_pulse        por.rst_pulse_us         2.3189      2 to 5 us          pass
sf_1v62_125c         por_rst_pulse        por.rst_pulse_us         2.9193      2 to 5 us          pass
fs_1v62_n40c         por_rst_pulse        por.rst_pulse_us         2.8308      2 to 5 us          pass
fs_1v62_125c         por_rst_pulse        por.rst_pulse_us         3.5807      2 to 5 us          pass
ss_1v62_n40c_rclow   por_rst_pulse        por.rst_pulse_us         1.9719      2 to 5 us          fail
ss_1v62_125c_rclow   por_rst_pulse        por.rst_pulse_us         2.4106      2 to 5 us          pass
ff_1v98_n40c_rchigh  por_rst_pulse        por.rst_pulse_us         3.3716      2 to 5 us          pass
ff_1v98_125c_rchigh  por_rst_pulse        por.rst_pulse_us         4.3813      2 to 5 us          pass
ff_1v98_n40c_rclow   por_rst_pulse        por.rst_pulse_us         2.0148      2 to 5 us          pass
ss_1v62_125c         por_idle             por.idle_na              1.1619      at most 4 nA       pass
ff_1v62_n40c         por_idle             por.idle_na              0.066781    at most 4 nA       pass
ff_1v62_125c         por_idle             por.idle_na              1.3997      at most 4 nA       pass
ff_1v98_n40c         por_idle             por.idle_na              0.13255     at most 4 nA       pass
sf_1v62_n40c         por_idle             por.idle_na              0.066366    at most 4 nA       pass
sf_1v62_125c         por_idle             por.idle_na              1.6411      at most 4 nA       pass
fs_1v62_n40c         por_idle             por.idle_na              0.066335    at most 4 nA       pass
fs_1v62_125c         por_idle             por.idle_na              1.1146      at most 4 nA       pass
ss_1v62_n40c_rclow   por_idle             por.idle_na              0.065978    at most 4 nA       pass
ss_1v62_125c_rclow   por_idle             por.idle_na              1.1618      at most 4 nA       pass
ff_1v98_n40c_rchigh  por_idle             por.idle_na              0.13255     at most 4 nA       pass
ff_1v98_125c_rchigh  por_idle             por.idle_na              1.4867      at most 4 nA       pass
ff_1v98_n40c_rclow   por_idle             por.idle_na              0.13255     at most 4 nA       pass
ss_1v62_125c         porn_on_release      por.porn_rst_min_v       1.6193      at least 1.45 V    pass
ff_1v62_n40c         porn_on_release      por.porn_rst_min_v       1.6193      at least 1.45 V    pass
ff_1v62_125c         porn_on_release      por.porn_rst_min_v       1.6192      at least 1.45 V    pass
ff_1v98_n40c         porn_on_release      por.porn_rst_min_v       1.9786      at least 1.45 V    pass
sf_1v62_n40c         porn_on_release      por.porn_rst_min_v       1.6194      at least 1.45 V    pass
sf_1v62_125c         porn_on_release      por.porn_rst_min_v       1.6193      at least 1.45 V    pass
fs_1v62_n40c         porn_on_release      por.porn_rst_min_v       1.6192      at least 1.45 V    pass
fs_1v62_125c         porn_on_release      por.porn_rst_min_v       1.6192      at least 1.45 V    pass
ss_1v62_n40c_rclow   porn_on_release      por.porn_rst_min_v       1.6194      at least 1.45 V    pass
ss_1v62_125c_rclow   porn_on_release      por.porn_rst_min_v       1.6194      at least 1.45 V    pass
ff_1v98_n40c_rchigh  porn_on_release      por.porn_rst_min_v       1.9786      at least 1.45 V    pass
ff_1v98_125c_rchigh  porn_on_release      por.porn_rst_min_v       1.9787      at least 1.45 V    pass
ff_1v98_n40c_rclow   porn_on_release      por.porn_rst_min_v       1.9786      at least 1.45 V    pass
ss_1v62_125c         vos_p                function.vos_p_mv        0.053387    at most 0.3 mV     pass
ff_1v62_n40c         vos_p                function.vos_p_mv        0.058398    at most 0.3 mV     pass
ff_1v62_125c         vos_p                function.vos_p_mv        0.070957    at most 0.3 mV     pass
ff_1v98_n40c         vos_p                function.vos_p_mv        43.628      at most 0.3 mV     fail
sf_1v62_n40c         vos_p                function.vos_p_mv        0.042115    at most 0.3 mV     pass
sf_1v62_125c         vos_p                function.vos_p_mv        0.048548    at most 0.3 mV     pass
fs_1v62_n40c         vos_p                function.vos_p_mv        0.07179     at most 0.3 mV     pass
fs_1v62_125c         vos_p                function.vos_p_mv        0.089102    at most 0.3 mV     pass
ss_1v62_n40c_rclow   vos_p                function.vos_p_mv        0.048851    at most 0.3 mV     pass
ss_1v62_125c_rclow   vos_p                function.vos_p_mv        0.048496    at most 0.3 mV     pass
ff_1v98_n40c_rchigh  vos_p                function.vos_p_mv        44.664      at most 0.3 mV     fail
ff_1v98_125c_rchigh  vos_p                function.vos_p_mv        0.10187     at most 0.3 mV     pass
ff_1v98_n40c_rclow   vos_p                function.vos_p_mv        0.085896    at most 0.3 mV     pass
===================  ===================  =======================  ==========  =================  =======

Items without a value
---------------------

signoff's reason for each item that has no value:

* ``ff_1v98_n40c_rchigh``, ``power``: p_uw is 0.044058 against at most 120 uW, so it seems not to be
  printed in uW; if it is right, give the [[bench]] as_printed = ["p_uw"]

Supply dips
-----------

The whole circuit is also taken through dips of its supply at the slow and fast corners. That record
is written by ``make brownout`` and is kept in its own file, included here.

.. include:: brownout.rst
