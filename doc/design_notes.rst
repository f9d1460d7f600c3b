Design notes
============

These notes keep the device facts the blocks were sized on and every design
failure met so far, each with its cause and fix. Figures come from schematic
simulations with junction areas and estimated wire loads; the run that made
each one is named beside it.

Device check
------------

One ``.dc`` of a single diode-connected device (W = 4 um, L = 2 um) at ss,
run with ``make devices`` (``benches/devices/device_check.sp``, plain
ngspice on the kit's combined models).

===================  =========  ======  ======  ======
device               temp       0.1 uA  1 uA    5 uA
===================  =========  ======  ======  ======
pfet_01v8, VSG       -40 C      1.109   1.226   1.369
pfet_01v8_lvt, VSG   -40 C      0.634   0.768   0.928
nfet_01v8_lvt, VGS   -40 C      0.464   0.551   0.636
pfet_01v8, VSG       125 C      0.800   0.979   1.176
pfet_01v8_lvt, VSG   125 C      0.321   0.504   0.729
nfet_01v8_lvt, VGS   125 C      0.330   0.452   0.570
===================  =========  ======  ======  ======

The simulator agrees with the hand figures of the design review: a
pfet_01v8 needs about 1.23 V at 1 uA and -40 C, so no PMOS that stacks with
an emitter voltage or a gate line can be a pfet_01v8 at 1.62 V. The mirrors,
cascodes, op-amp loads and second stages are pfet_01v8_lvt. The lvt input
pair needs about 0.45 V at 125 C and 1 uA for W/L = 2, which is why the pair
is W/L = 16 (2 x 20/2.5 a side).

Op-amp
------

Both loops use one two-stage Miller op-amp (``pg_ota_pair`` and
``pg_ota_core``) with parameters set by ``pg_ota_ptat`` and ``pg_ota_veb``.
Every current in the op-amp is taken from the ptat copy on the bias line, so
a dead core leaves a dead op-amp and the zero-current state exists.

Failures met on the way to the present cell. The first five were found in
scratch decks of the core alone (plain ngspice at typical, with a bench-level
device standing in for the kick), which are not kept:

Bias latch.
  With the second-stage sink mirrored from the bias line, the first
  start-up at typical latched with GP at 0.11 V and 64 uA in the ptat
  branch. A low GP raises the ptat copy, the bias line and the sink, and the
  sink then holds GP low. The same positive loop cost the ptat loop its
  phase margin (4 deg) once the latch was broken. Fix: in the ptat op-amp
  the sink follows the D1 half of the input pair (``ab_w = 16``), which
  carries no current when the core runs too high, and the ptat copy feeding
  the bias line has 300 kOhm in series, so a gate line pulled to ground
  raises the bias only about three times.

Crushed first stage.
  Before the series resistor, a gate line held low by the kick raised the
  tail current to about 100 uA, and both load nodes fell to 0.15 V. The pair
  then no longer steered current and the op-amp could not pull its line
  up. Fixed by the same 300 kOhm.

Collapse after the kick.
  With the kick released, the op-amp slewed its line past the live point
  into the zero-current state and stayed there (typical, 10 us ramp). The
  core current, and with it the op-amp's slew, fell faster than the output
  stage stopped pulling up. Fix: the second stage's pull-up is limited by a
  device mirrored from the bias line (ten times the live second-stage
  current), so every op-amp current follows the core.

VEB loop unstable.
  With the ptat loop's compensation the veb loop had a phase margin near
  -100 deg. Its feedback factor is gm of the mirror times R2 (about 9,
  against 0.7 for R1), and node D has a pole near 1 MHz. A larger Miller
  capacitor did not help while the sink followed D1, because that path
  feeds forward past the capacitor and flattens the gain above 30 kHz. Fix:
  the veb op-amp takes its sink from the bias line (``bias_w = 16``), a
  quarter of the tail current and 16 pF. The bias-line loop that hurt the
  ptat op-amp does not exist here, because GV does not feed the bias line.

Slow second stage.
  A second-stage device of L = 10 put the non-dominant pole near 700 kHz.
  Fix: W/L = 16/4 for the second stage against an 8/8 load, at equal
  current density so D2 sits at D1.

Loop bench at the three locked corners (``signoff sim
signoff/polar_gauge.toml loop --corner tt|slow|fast``, schematic):

======  ============  ===========  ===========  ==========
corner  ptat PM, deg  ptat UGF     veb PM, deg  veb UGF
======  ============  ===========  ===========  ==========
tt      62.7          357 kHz      73.7         344 kHz
slow    67.4          302 kHz      79.0         357 kHz
fast    58.0          409 kHz      71.8         289 kHz
======  ============  ===========  ===========  ==========

Start-up
--------

The figures below come from single runs of the named bench
(``signoff sim signoff/polar_gauge.toml BENCH --corner CORNER``, schematic)
unless a note says otherwise.

Strong kick.
  The first ``pg_por`` kicked with W/L = 1/1 devices, about 60 uA into each
  gate line. The core was driven to 37 uA during the pulse, the op-amps
  saturated against it, and at the release the ptat loop overshot into the
  zero-current state and took about 100 us to creep back (typical, 10 us
  ramp, settle_err_pct 99.7). Fix: each kick device is W/L = 0.42/16, about
  3.5 uA at the three corners (por bench, kick_ua), which a live op-amp holds
  its line against, so the release is a small step.

Residual timer current.
  On a 10 us ramp the start-up path still drew 86 nA at 20 us after the
  ramp, because the two 1 MOhm, 5 pF timers were still charging. Fix: once
  a timer passes its threshold, a weak pull-up takes the node to VDDS. The
  path then reads 0.09 nA at typical and 1.3 nA at slow and 125 C.

Kick device convergence.
  With the kick devices at W/L = 0.42/20 the por bench at slow stopped at
  its first time point (timestep too small, at the trip detector's pnp).
  L = 16 runs at the three corners, with kick_ua of 3.3 to 3.7 uA.

False supply current.
  Trapezoidal integration rang in the 0 V ammeters and read as up to 900 nA
  of start-up path current. The benches use gear integration.

Trip detector.
  Found in the por bench and in scratch decks of pg_por alone. The trip is (1 + r_top/r_shunt) VEB plus a scaled delta-VEB of the
  block's own 1:8 pnp pair, and moved 5 mV from -40 to 125 C in a dc
  sweep of pg_por alone (scratch deck). Failures met
  while building it: a ratioed latch for the "done" state coupled through a
  large switch gate and powered up done at 0.2 V, so "done" is now decoded
  from the power-up timer's capacitor, which is held at VSSS until the trip;
  a 1 us trip glitch at wake-up on a fast ramp, removed by a 4 x 4 um MIM
  from the stage node to the sense supply; comparator offset multiplied
  about ten times by the divider, which gave a trip sigma of 40 mV until
  the comparator pair and loads were enlarged (now 13 to 14 mV, por bench
  with 30 samples at slow, -40 and 125 C); an early
  trip on a 10 us ramp from a slow comparator bias, fixed by three times the
  bias current.

Zero-current state.
  With the kick removed (the ``kick_unconnected`` fault patch applied to a
  copy, startup bench), the core
  stays dead on a 10 us ramp at typical (1.8 nA of ptat current) and on a
  1 ms ramp at slow and -40 C. On a 1 ms ramp at typical, and at slow and
  125 C, it starts without the kick, through junction leakage during the
  slow ramp. The kick is still needed for a fast ramp, a cold die and the
  release of RST.

Test mux
--------

The figures below come from the testmux bench and from scratch dc sweeps of
pg_testmux alone, on the schematic.

Routing error.
  The first testmux bench read 0.15 % of routing error at 0.3 V, which was
  trapezoidal ringing in the ammeters, not the switches. Gear integration
  gives 2e-4 %.

Drop at the test pin.
  The drop is largest near 0.8 V, where neither switch device is strong.
  The PMOS is an lvt device of W = 8, L = 0.35 and the NMOS lvt of W = 4,
  L = 0.15, for at most 16.5 mV per gate at 5 uA, slow and cold.

Open points
-----------

These were seen in the runs above and are not yet mended.

- The kick after the trip is 2.13 us at fast and -40 C, and the kick after
  the release of RST 2.01 us there (sign-off run, por rows), close to the
  2 us floor. The timers want centring when the corners are closed.
- On a 10 us ramp the comparator's delay moves the trip to 1.47 to 1.51 V
  (scratch runs of the por block with the same loads). The kick is still
  held until the supply has passed 1.40 V.
- The por bench's stand-in for a gate line has no sink, so hold_mv reads 0
  by construction; the hold devices drop 7.5 mV against a 5 uA sink in a
  single-device run.
- A supply dip that leaves the power-up timer charged gives no new pulse.
