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

Offset.
  The first cell held V(B) - V(A) at +0.64, +0.81 and +0.50 mV at tt,
  slow and fast (settled function bench), against a 0.3 mV budget, and the
  ota bench gave a random sigma of 0.92 mV at slow over 30 samples. Two
  causes were found in a scratch copy of the ota bench. The second-stage
  sink came from a quarter-width copy of the load into a 1 um wide diode, so
  it ran 20.8 times the copy's current instead of 16 and pulled D2 about
  90 mV below D1, which the first-stage gain of about 120 turned into the
  offset. The load mirror's gm was also close to the pair's. Fix: the sink
  now mirrors a whole copy of the load through an 8/4 diode, the pair is
  2 x 30/5 a side (300 um^2, L = 5 for twice the first-stage gain), the load
  is 8/12, and the second stage is 18/6, whose W/L of 3 makes up for the
  shorter L. The ota bench now gives a systematic offset of +0.024, +0.058
  and -0.007 mV at tt, slow and fast, and a sigma of 0.568 mV at slow
  (``signoff sim signoff/polar_gauge.toml ota --corner C``, with
  ``--samples 30`` at slow, extracted pair). The function bench's vos_p_mv
  is 0.05 to 0.10 mV over the five corners of the sign-off run of
  ``.ci/run``.

Phase margin after the resize.
  A load of L = 16 put the mirror pole near 1 MHz and left 16 deg in both
  loops; L = 12 with the 16/6 second stage gave 43 to 46 deg. Raising the
  nulling resistors (rz_l from 40 to 130 in the ptat op-amp, 100 to 200 in
  the veb op-amp) moved their zeros onto the second pole. Loop bench at the
  three locked corners (``signoff sim signoff/polar_gauge.toml loop
  --corner CORNER``, extracted core):

======  ============  ===========  ===========  ==========
corner  ptat PM, deg  ptat UGF     veb PM, deg  veb UGF
======  ============  ===========  ===========  ==========
tt      67.2          301 kHz      77.2         371 kHz
slow    69.0          247 kHz      76.6         420 kHz
fast    64.2          356 kHz      76.3         273 kHz
======  ============  ===========  ===========  ==========

The same resize cost the start-up its margin at ff, 1.98 V and -40 C, where
the core fell back to zero after the kick in the crossings run. That is
described under the dip at the release below.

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

Dip at the release.
  With the kick cut at once, each op-amp was left sourcing the 3.5 uA it had
  fought during the pulse, both gate lines jumped about 0.13 V, node D fell
  to 0.13 V, and the reference dropped to 19 % of its final value before it
  recovered (startup bench, slow, -40 C, 10 us ramp, iref_dip_pct). At ff,
  1.98 V and -40 C the same dip went to zero in the crossings run, and the
  core stayed dead there (function bench, 0.003 uA). Attempts, each in a
  scratch copy of the project with the startup bench at slow and the
  function bench at ff, 1.98 V, -40 C, all with the core extracted:

  1. kick node falling through a 0.42/16 pull-down onto 1.25 pF: 22.5 %,
     still dead at ff and -40 C;
  2. the GV kick halved by a second device in series: 22.7 %, still dead;
  3. no kick on GV, since the veb loop starts by itself once the bias line
     is up: 32.3 %, still dead;
  4. the kick devices' gate discharged through 2 MOhm and 1.5 pF, so the
     kick current fades over about 2 us: 69.9 %, and the core starts at ff
     and -40 C, but the crossings run still gave 28 to 36 % there.

  Fix: attempt 4 with 2.9 pF, a fade of about 4 us. The dip is 85 % at slow
  and 70.5 % at ff, 1.98 V, -40 C with the passives high. The rows
  startup_dip (30 samples at slow, both ramps and both temperature ends)
  and startup_dip_cold and start_cold (corner fast_rchigh at -40 C) keep it.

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

Outputs above their final value during the ramp.
  Found in the startup bench at slow and -40 C (``signoff sim
  signoff/polar_gauge.toml startup --corner slow --samples 0 --at temp=-40
  --at ramp=1m``, core extracted) and read from a copy of that run's deck that
  saves the inner nodes and device currents. On the 1 ms ramp IREF exceeds
  twice its final 4.43 uA from 635 to 792 us, while VDD passes 1.03 to
  1.28 V, and peaks at 21.4 uA near 1.21 V. IPTAT peaks at 8.8 uA and the
  supply current at 84 uA there.

  The kick starts it. The kick is asserted while done is low, which is from
  the first supply until the end of the pulse, so on a slow ramp the kick
  devices pull GP and GV from about 1.0 V, where VDDS on their gates passes
  the threshold of nfet_01v8 at ss and -40 C. The trip at 1.40 V comes
  later. In a scratch copy with the kick devices' gates tied to VSSS the
  outputs stay at 36 pA through the whole ramp.

  Below about 1.25 V the op-amps cannot hold the loops. Each load of OTA-P
  needs about 0.9 V of VSG to carry half the tail current, so D1 and D2 sit
  at 0.17 to 0.26 V while the inputs A and B are at 0.84 to 0.97 V. The
  input devices are then in triode with about 5 mV across them and tie D1
  to D2 through the tail node, and the op-amp has no differential gain left
  although B is 50 to 140 mV above A. Its output rests where the pull-up M5
  (3.5 to 5.5 uA) meets the sink M6a (3.2 to 4.9 uA) and the kick (0.25 to
  0.55 uA), with GP at 0.09 to 0.15 V. OTA-V, with node D at its input,
  leaves GV at 0.01 to 0.02 V.

  Nothing but the mirror devices then limits the current. At VSG of about
  VDD - 0.1 V, Mo carries 4.9 to 8.7 uA and Mvo 6.6 to 12.5 uA. Mv carries
  only 3.0 to 3.6 uA, because R2 holds node D at 0.98 to 1.16 V, within
  70 mV of VDD, which puts Mv and its cascode in triode. Mvo drives the
  output pin and stays in saturation, so IREF gets the whole of it.

  The peak ends at about 1.25 V. D1 and D2 of OTA-P reach 0.37 to 0.41 V
  against a tail node at 0.31 V, the input pair leaves triode, and OTA-P
  lifts GP to 0.45 V (IPTAT 1.85 uA at 790 us). OTA-V lifts GV after it,
  and IREF is back to 4.47 uA at 1.34 V, before the trip. The kick stays on
  against the live op-amps (1.3 to 1.7 uA a line) until the pulse ends.

  On a 10 us ramp the kick's gate rises through its RC behind the supply, so
  the core starts near 1.43 V, where the op-amps already have gain. The peak
  (13.3 uA of IREF at 10.1 us, at the end of the ramp) comes from the VEB
  loop: node D overshoots to 1.37 to 1.49 V while OTA-V, the slower loop,
  brings GV back up, and Mvo carries up to 10.1 uA meanwhile. IPTAT peaks at
  3.4 uA.

  The highest supply current on either ramp is a spike of a few
  nanoseconds in pg_por when done rises (86 uA on the 1 ms ramp, 157 uA on
  the 10 us ramp, of which 56 and 124 uA flow through VDDS). No row is
  missed: over 30 samples at slow and -40 C both outputs are within
  0.0005 % of their final values 20 us after either ramp (same command with
  ``--samples 30``), and the circuit was not changed. A kick that waits for the trip might avoid the
  peak on slow ramps, but it was not tried.

  The figures above are from the circuit before the mirror resize under
  Temperature error over mismatch and before the Miller clear under Charge
  left by a slow supply fall. With every GP and GV device on 0.6/18 fingers,
  a mirror device with its gate near VSS carries about half as much, and the
  Miller clear lowers the 1 ms ramp's IREF peak from 10.8 to 6.0 uA (slow,
  -40 C, nominal startup runs before and after it). Over the 30 samples of
  the sign-off run of ``.ci/run`` at commit dbdf2e9 (slow, -40 C, extracted
  core) the peaks are 3.05 to 4.80 uA (IPTAT) and 4.91 to 7.04 uA (IREF) on
  the 1 ms ramp, and 3.89 to 4.33 uA and 7.91 to 9.84 uA on the 10 us ramp.
  The datasheet gives the nominal figures.

Charge left by a slow supply fall.
  Found by a power-up that followed a power-down (startup bench with
  ``cycle=1``, slow, -40 C, nominal, core extracted). After the supply fell
  from 1.62 V to 0 V over 1 ms and stayed off for 50 us, the reference was
  54.9 % above its final 4.42 uA 20 us after a 10 us ramp, while the PTAT
  output was within 0.014 %. Every other start-up run began with all nodes
  at zero, and the supply-dip record moves the supply with 1 us edges.

  While the supply falls slowly the veb loop regulates until it runs out
  of headroom, and at -40 C the nodes keep their charge with the supply at
  zero. In a copy of the run's deck that saves the inner nodes, nz of
  OTA-V's Miller network sat at 0.36 V and GV at -0.13 V at the end of the
  fall, so the 24 pF capacitor held 0.49 V against 0.14 V in the live
  state. On the return the kick held GV at 0.18 V as the ramp ended and node
  D ran up to 1.49 V. Once the kick faded, the first stage, with an eighth
  of OTA-P's tail current, slewed the extra charge off at 12 to 19 mV/us,
  and 20 us after the ramp GV was still 0.13 V short of its live 0.61 V.

  The power-down record (``make powercycle`` on the circuit of commit
  c5e2ea6, falls of 1 us to 1 ms and off times of 20 us to 5 ms, -40 and
  125 C, both ramps, nominal) missed
  only with the 1 ms fall on the 10 us ramp at -40 C: 58.9 % at 20 us off,
  54.9 % at 50 us, 42.4 % at 200 us, 21.5 % at 1 ms and 5.4 % at 5 ms. A
  100 us fall left 0.37 %, the 1 ms ramp and 125 C at most 0.26 %, and the
  PTAT output was within 0.015 % after every history. The rows
  powercycle_settle and powercycle_path take the worst of these, the 1 ms
  fall with 20 us off, over 30 samples at slow.

  A first fix put a switch across the capacitor, driven by pg_por's kick,
  which is high from the first supply to the end of the pulse. It mended
  the power-up (0.075 %), but the capacitor was then still empty when the
  kick let go, and the dip after the release fell from 93.9 % to 75.4 % on
  the 1 ms ramp and from 81.4 % to 77.6 % on the 10 us ramp (slow, -40 C,
  from zero, nominal).

  Fix: the switch (nfet_01v8, 1/0.5, from nz to OUT in pg_ota_core) is
  driven by CLEAR, pg_por's timer charge enable, which is high from the
  first supply until the trip. The capacitor is empty when the kick starts,
  as in a start from zero, and the op-amp charges it while it holds GV
  against the kick. The same power-up then reads 0.0042 %, and from zero
  the settling is 0.033 % (0.026 % before) with dips of 80.6 % (10 us) and
  87.7 % (1 ms). The phase margins are unchanged (loop bench, five
  corners). Once off, the switch's leakage into nz must come from the first
  stage, but the output currents after power-up read as before the clear to
  every printed digit at the five corners (function bench, sign-off run
  below). OTA-P's capacitor is not cleared, since the PTAT output settled
  after every history of the record.

  With the clear, the power-down record (``make powercycle`` on commit
  dbdf2e9) reads at most 0.017 % of settling error and 3.42 nA of start-up
  path current over 78 of its 80 histories. The other two (125 C, 10 us
  ramp, a 100 us fall with 5 ms off and a 1 ms fall with 200 us off) timed
  out at signoff's 30 minutes while the mismatch draws and a sign-off run
  shared the machine. Run alone afterwards (``signoff sim
  signoff/polar_gauge.toml startup --corner slow --samples 0 --at cycle=1
  --at fall=100u --at off=5m --at temp=125 --at ramp=10u``, and the same
  with ``fall=1m`` and ``off=200u``) they read 0.013 and 0.014 % and 3.27
  and 3.26 nA. In the sign-off run of ``.ci/run`` on a fresh clone of
  dbdf2e9 (CI draw, 30 samples, slow) powercycle_settle reads at most
  0.029 % and powercycle_path 3.37 nA. From zero, startup_settle reads
  0.117 % (0.094 % before the clear) and the least dip after the kick
  68.8 % (77.3 %), and startup_dip_cold reads 59.9 % at fast_rchigh and
  -40 C (60.0 %).

  The switch is a new device, so a new mismatch draw. On the CI draw and
  seeds 2 to 4 of the startup bench (``doc/draws.rst``, extracted core) the
  least dip after the kick is 68.4 % (seed 2), the largest settling error
  from zero 0.204 % and after the power-down 0.040 %, and the start-up path
  at most 3.41 nA. On seed 3 four of the 120 power-down runs (1 ms ramp,
  125 C) timed out at 30 minutes under load, and the other 116 read at most
  0.042 % and 3.35 nA. The function and ota benches' sampled rows hold on
  seeds 2 to 5. Seed 5 of the startup bench and seeds 2 to 5 of the
  tempco, chopped, mirrors and por benches were not run on the clear. It
  follows every device of the core in the netlist, and on the CI draw it
  moved the tempco, chopped and mirrors figures by less than 0.001 C,
  0.001 mV and 0.01 %. The power-up kick is about 0.02 us longer (3.179 to
  3.553 us at tt over 30 samples, against 3.154 to 3.533 us), because
  CLEAR now carries the switch's gate and its wire. The pulse record under
  Open points was made before this and was not run again.
  The crossings, supply-dip, yield and tempco-mismatch records were not run
  again on it.

Power-on reset timers
---------------------

Both timers are an RC of res_high_po and a 5 pF MIM. Over the corners and
temperatures the RC spans 3.77 to 6.49 us (single resistor and capacitor
runs in plain ngspice, res and cap low at -40 C against high at 125 C). The first timers
ended their pulse at an inverter's threshold, which moves from 0.35 to 0.5
VDD over process, supply and temperature (dc sweeps of single inverters at
tt, ss, ff, sf and fs, plain ngspice), so the pulse spread over a ratio of more than 2.0
against the 2.04 of the 2.3 to 4.7 us window. The power-up kick was 2.01 to
2.13 us at fast and -40 C, and 1.97 us after the release of RST at ss with
the passives low. Fix: each pulse now ends when a comparator sees the timer
node cross half of its own supply, so it lasts RC ln 2. The comparator runs
only while its timer does, and a latch holds the result. Over 30 samples
the pulses lie in 2.33 to 4.63 us at the five sign-off corners, -40 and
125 C (por bench with ``--samples 30``, pg_por from its schematic), and
pg_por draws at most 2.4 nA afterwards (3.1 nA with the dip re-arm below,
sign-off run of ``.ci/run``). The first centring left 4.75 us at ff, 1.98 V,
125 C with the passives high, which only the kept corner fast_rchigh
showed, so both timer resistors were shortened by 2 to 3 %. The margin is
thin at both ends: the RC alone spans a ratio of 1.72, and on the por
bench's 200 us ramp the supply still rises 10 mV/us during the pulse, which
stretches RC ln 2 by up to 10 %.

Failures met on the way, in scratch runs of the por bench (schematic):

Done latched at low supply.
  The first comparator output was pulled up from the switched sense supply,
  which was itself switched by done. At 0.45 V the output read low, done
  went high, the sense supply went off, and no pulse ever came. The output
  is now an open drain pulled up to VDDS, armed by the trip, and the sense
  supply goes off only once the latch holds.

Pull-up feeding the switched rail.
  A pull-up to VDDS on the comparator's own output fed 0.35 uA back into
  the switched rail through the load PMOS, so the rst comparator and its
  divider never turned off. The output now drives a separate open drain.

Hold inverter leakage.
  A high-threshold inverter with an lvt PMOS of W/L = 4/0.5 held done after
  the comparator was off, but at ff and 125 C that PMOS leaks 0.37 uA when
  off, and pg_por drew 1.4 uA at idle. A single lvt PMOS of 1/4 still leaks
  1.9 nA there, against 4 pA for a pfet_01v8 of 1/0.5. Fix: a latch that
  the crossing sets and a low timer node clears, built of standard devices
  only.

Model bin.
  An nfet_01v8 of W = 0.42 um and L = 20 um stops ngspice at ss ("Pclm is
  not positive"); in the por bench it first showed as "timestep too small"
  at the first time point. The weak devices use L = 16, like the kick devices.

Real hold figure.
  The por bench's stand-in for a gate line had no sink, so hold_mv read 0.
  Each stand-in now carries the 5 uA that a live op-amp sinks, and the hold
  devices drop 4.3 to 7.8 mV against it (por bench at the three locked
  corners, -40 and 125 C; row por_hold, at most 20 mV).

Supply dips
-----------

``make brownout`` takes the settled circuit through dips of VDD and VDDS to
1.0, 0.6 and 0 V for 10 us and 1 ms at slow and at fast, and judges whether
both outputs are back within 1 % 20 us after the supply returns. Before the
re-arm, a 1 ms dip to 0 V at slow left the core dead (0.002 uA of reference,
deviation 99.98 %): the timer node stayed high enough through the dip to
keep the done latch set, so no new pulse came. Every other dip recovered by
itself.

Fix: after the power-up pulse pg_por keeps the supply level on a small MIM
on its own well (dip_store). When VDDS falls about an lvt threshold below
it, the wake PMOS spends that charge on the dip node, and once the check
stack no longer holds it (VDDS under about two gate voltages, 1.15 V at
-40 C and 1.0 V at 125 C) the timer node is emptied. The low timer node
clears the latch as at power-up, and the next trip gives a whole pulse. The
re-arm draws nothing from VDDS while the supply is steady, and pg_por's idle
current is at most 3.1 nA at fast and 125 C (por bench). Every dip now
recovers at both corners (the supply-dip record in the crossings page,
``make brownout``, extracted core).

A first version of the re-arm raised the start-up path to 10.05 nA at slow
and 125 C, because the lift on the store drained through the clearing
device; an inverter in front of that device mended it (startup bench at
slow, 30 samples, 2.80 nA after the mend).

The re-arm level is set against the supply stored at the last pulse, not
against a reference, so it falls short of the plan's 1.2 V: about 1.15 V at
-40 C and 1.0 V at 125 C, and 1.0 to 1.1 V after a 1 ms power-up ramp at
slow, because the store is sampled while the supply still rises. A fall to
0.6 V over 1 ms at fast does not re-arm, because the store drains on the way
down; the core recovered there by itself. Droops from 1.98 to 1.62 V in 1 us
and 1 ms, and from 1.8 to 1.4 V, do not re-arm. These figures come from
scratch runs of the brownout and por benches (pg_por schematic, core
extracted); the re-arm levels were not run
over mismatch samples. A small capacitor from done lifts the store about
0.4 V above VDDS at -40 C, because the lvt wake PMOS needs about 0.5 V there.
That coupling sets the re-arm level only, never the state that selects the
power-up pulse.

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

Mirrors
-------

The PTAT weight a = 21/20 is one unit finger more than the PTAT output: every
mirror device on GP and GV is 20 fingers of 0.6/18 (``nf = 20``; 0.6/6 until
the resize under Temperature error over mismatch), the weight device 21, and
the bias copy 10. The kit's mismatch term goes with the total
W L, so the fingers change no figure: the function bench gives iref_sigma of
1.28 % at slow over 30 samples, against 1.38 % with the single W = 12.6
device and the same op-amp (``signoff sim signoff/polar_gauge.toml function
--corner slow --samples 30``, schematic core).

Drawn core
----------

``layout/core.tcl`` draws the three core cells from the kit's device
generators, and ``make layout`` writes them into ``build/layout``. Each
signs off alone (``signoff run signoff/CELL.toml``: zero DRC errors in
KLayout's deck and Magic's full rules, an LVS match and one row on the
block); the figures below come from those runs.

=============  ============  ==========  ==============================  ===========
cell           size, um      wiring, fF  row                             worst
=============  ============  ==========  ==============================  ===========
pg_pnp_array   54.8 x 36.5   40.3        delta-VEB / T, 176 to 187 uV/K  181.3 uV/K
pg_ota_pair    193 x 12.8    199         gm of one side, at least 15 uS  20.6 uS
pg_res         115.0 x 30.5  83.6        R2/R1, 13.43 to 13.57           13.5
=============  ============  ==========  ==============================  ===========

pg_pnp_array is a 5 x 8 grid at a 6.44 um pitch. Q1 has two units and Q2
sixteen, which keeps the ratio at 8 and cuts the pair's random delta VEB by
about the square root of two against a single Q1. The 3 x 6 core holds
exactly these 18 units, so no dummy sits inside the EB ring. The two Q1
units flank the centre of the middle row, which puts the centroids of Q1
and Q2 both on the centre of the array. Q3 is in the middle of the west
side and 21 dummies fill the rest of the outer ring. Every Q2 emitter next
to the ring has a 1 um metal1 strap into an EB ring in the channels around
the core, and the two middle-row Q2 units beside Q1 strap to their outer
neighbours. One strap joins the two Q1 emitters, and Q1 and Q3 leave on
metal2. In the first drawing (a 5 x 5 grid with one Q1 and eight Q2) the EB
ring was 0.56 um low, which gave metal1 spacing errors and left three Q2
emitters unwired in LVS.

pg_ota_pair is one generated nfet_01v8_lvt of 36 fingers (W = 5, L = 5), six
a group in the order D A B B A D along one diffusion with a shared source.
Sources and drains run down across four metal2 rails (S, D1, D2, S) and the
gates up across two. With the rails in the order D1, S, D2 the drain rail
nearest the row took 1.3 fF more gate coupling; a source rail on each side
of the drains made both drains see the same neighbours.

pg_res is one row of 60 res_high_po segments of 1.41 x 22.3 um, drawn by a
single generator call so every segment lies on the generator's pitch inside
one guard ring. A dummy sits at each end, R1's four segments at positions
8, 22, 37 and 51, R2 in the rest, so both strings centre on the row. The
generator draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so
the 1.0 x 15.5 um unit of the first schematic was redrawn at 1.41 x 22.3 um
(5.41 kOhm at tt and 27 C, as before).

Extraction is capacitance only. The models configuration simulates these
three cells from their layouts and every other block from its schematic.

Two faults of the layout script were met: Magic reloaded an old .mag from
``build/layout`` and drew over it, so a changed procedure left the old
geometry in place (``make layout`` now starts from an empty folder, and a
script error stops make); and ``magic::gencell`` takes its parameters flat,
not as one braced list.

Crossings
---------

``make crossings`` runs the function, line, testpin, loop, por and startup
benches once at 13 crossings of process, supply, temperature and passives,
outside CI, and writes the whole table into the crossings record. The
first run found the core dead at ff, 1.98 V and -40 C with the passives
nominal or high (mended by the kick fade above), a release-of-RST pulse of
1.97 us at ss with the passives low (mended by the timer comparator), and
the PTAT slope outside 7 to 10 nA/K where the passives go against the
transistors. The slope is F k ln 8 / (q R1(T)), with F = 1.013 at
slow_rclow and 1.016 at fast_rchigh. The extracted R1 unit,
res_high_po_1p41 in the kit's combined models, moves by -15.3 % at ss with
the resistors low and +14.7 % at ff with them high, and its body drifts by
+514 ppm/K and +1.22 ppm/K². R1 at 125 C with the resistors high is then
1.475 times R1 at -40 C with them low, against the window's 10/7 = 1.429,
and at best 1.463 at the widest drawable unit. The slope reads 10.18 nA/K
at slow_rclow and 6.92 nA/K at fast_rchigh. The analysis, with the spread
at each width and F term by term, is in the crossings record. Two
crossings are kept as sign-off corners, ``slow_rclow`` and
``fast_rchigh``, so CI prints the slope there, and the row stands pending
with these figures.

Attempts on the PTAT slope at the crossings
-------------------------------------------

Each attempt is a function run at slow_rclow and fast_rchigh on a scratch
copy of the project (``build/scratch``, not kept), on the present PTAT pair
and mirrors of ``pg_mirrors``, which are being resized separately. Each
command is ``signoff sim signoff/polar_gauge.toml function --corner
slow_rclow,fast_rchigh --samples 0`` in the scratch copy, with
``--schematic`` where noted, and tt was run beside it. The present circuit
gives 10.180 and 6.925 nA/K extracted, and 10.177 and 6.923 nA/K from the
schematic (``--schematic``), the reference for the schematic attempts.

1. Wider resistor unit. ``gen_pg_res.py`` with w = 5.73 um and
   l = 94.29 um, the same 5.41 kOhm a unit at tt and 27 C, so R1 keeps four
   units and R2 54. The layout script draws the 1.41 um row only, and
   redrawing it was left out, so this run is of the schematic
   (``--schematic``). slow_rclow 10.135 nA/K, fast_rchigh 6.950 nA/K, tt
   8.390 nA/K. Both ends move by 0.4 % towards the window, as the spread of
   1.463 against 1.475 predicts. Missed at both ends.

2. R1 recentred. The unit lengthened from 22.3 to 22.38 um in
   ``gen_pg_res.py`` and ``layout/core.tcl``, which raises R1 by 0.35 %
   and puts the two crossings at the same relative distance from 10 and 7.
   R2 grows with it, and no change of unit count could move R1 by less than
   one unit (25 %). Extracted core, LVS matched. slow_rclow 10.145 nA/K,
   fast_rchigh 6.901 nA/K, tt 8.363 nA/K (2.510 uA). Both ends now miss by
   1.45 %. The same recentring on the 5.73 um unit of attempt 1
   (l = 94.59 um, schematic) gives 10.104 and 6.928 nA/K, tt 8.363 nA/K,
   a miss of 1.0 % at both ends, the best figure of the three attempts.

3. Transistor-side part reduced. The part of F that depends on current
   density (high injection and the difference in base current) was
   roughly halved by doubling both sides of the pnp pair, two units for Q1
   and 16 for Q2 from the dummy ring (ratio still 8, R1 unchanged). Schematic
   (``--schematic``), with ``dveb_v`` printed. The delta VEB fell from
   1.14 % to 1.11 % above VT ln 8 at slow_rclow and from 1.51 % to 1.36 %
   at fast_rchigh. slow_rclow 10.173 nA/K, fast_rchigh 6.913 nA/K, tt
   8.382 nA/K. Missed at both ends, and fast_rchigh moved away from the
   window. F rises from the cold crossing to the hot one, so removing it
   widens the spread. The largest term, the reverse Early voltage of the
   pnp (0.61 % and 0.92 %), and OTA-P's offset (0.12 % and
   0.14 %) act the same way. The step at slow_rclow beyond the resistor
   corner (10.103 at tt and -40 C with the resistors low, against 10.18) is
   the ss poly width on R1, not a transistor effect.

The window needs the ratio of the two crossings, R1's spread less F's rise,
at 1.429 or less. The best attempt gives 1.458, so none of the three meets the row, and no circuit
change is committed. Meeting it would take about 2 % more, for example a
term in F that rises by about 2 % more from -40 to 125 C than the present
one, or an R1 with a smaller temperature coefficient that R2 shares.

Open points
-----------

These were seen in the runs above and are not yet mended.

- On a 10 us ramp the comparator's delay moves the trip to 1.47 to 1.51 V
  (scratch runs of the por block with the same loads). The kick is still
  held until the supply has passed 1.40 V.
- The PTAT slope misses its 7 to 10 nA/K window at the crossings of the
  passives against the transistors, by 1.0 % at both ends in the best
  attempt (see Attempts on the PTAT slope at the crossings).
- The supply-dip re-arm trips at 1.0 to 1.15 V against the plan's 1.2 V,
  and its levels have not been run over mismatch (see Supply dips).
- The pulse margins are 0.03 us at the low end and 0.07 us at the high end
  of the 2.3 to 4.7 us window over 30 samples at the five corners.
- One mismatch sample of 30 reads beyond 2 C at tt and at slow (2.049 and
  2.149 C), and on a second draw the spread at slow is 0.392 C against
  the 0.35 C that the sigma row holds on the CI draw (see Temperature
  error over mismatch). OTA-P's offset is two thirds of the spread, so the
  chopped mode is the next step.

Test-mode controller
--------------------

pg_test_ctrl is clocked by TCK from the tester. TDI shifts into an 8-bit
register, most significant bit first: the 5-bit key 10110 and then the
3-bit mode. A TCK edge with TLD high holds the shift register and loads the
mode register, but only when eight bits have been shifted in since the last
reset or TLD edge, the key matches and the mode code is one of the four
defined ones. Any other code leaves the mode unchanged. The key
has both levels in it, so all zeros, all ones and a stuck TDI never load.

==========  =========  ===============================================
port        direction  function
==========  =========  ===============================================
TCK         input      test clock, up to 10 MHz
TDI         input      serial key and mode
TLD         input      load on the TCK edge, shift register held
TRST_N      input      low resets the mode register
PORN        input      low resets the mode register (pg_por)
TM_PTAT     output     flop output, 1 in mode 001
TM_REF      output     flop output, 1 in modes 010 and 011
RST         output     flop output, 1 in mode 011
==========  =========  ===============================================

TRST_N low or PORN low clears the mode register at once. The release is
synchronised by two flops, so the mode register is free from the third
TCK edge after the release, and a load on either of the first two edges
is ignored. The shift register has no reset. It keeps shifting while the
reset is held and on the two release edges, so a command shifted straight
after a reset takes effect. A 4-bit count of the shifts since the last reset
or TLD edge guards the load instead. It is cleared by TRST_N and PORN
directly, not through the synchroniser, so the first shift after a release
counts. The tester must hold TCK still while it releases TRST_N.

The ctrl bench (``tests/ctrl``, Icarus 13 with ``-g2012``) drives the
controller from tasks against a reference model of the register written
apart from the RTL, and compares the three outputs before and after every
TCK edge and after every reset edge. The directed cases cover power-up
with TRST_N high and PORN pulsed, a command straight after the release,
every mode from every mode, each single-bit key error, all-zero and
all-one keys, a stuck TDI, the four undefined codes, TLD without a shift
and held over several edges, a load after seven fresh bits that complete
a keyed word with an older one, a reset in the middle of a shift, loads on
the two release edges and after them with no new word, and TCK glitches of 0.3 ns under reset. A seeded
random part of 4000 steps follows, with resets, glitches and mostly keyed
words. The outputs must never be unknown after the first reset. The bench
makes 38958 comparisons in 0.2 s of CPU time. ``make ctrl`` ends in
``$fatal`` on a failure. The signoff command passes ``+no_fatal``, and the
counts alone carry the verdict.

The deliberate test bug ``key_compare_dropped`` loads every word, whatever its key.
The ctrl bench gives 7421 failures under it (signoff fault run of
``.ci/run`` at b82f9fd, row ctrl_bench).

Flow
~~~~

``make flow`` runs the stock OpenROAD flow to its finish target on
sky130_fd_sc_hd with NUM_CORES=2, in about 65 s of wall time. TCK has a
period of 100 ns with 0.5 ns of uncertainty, TDI and TLD arrive 20 ns after
the edge, and the outputs are given 20 ns. TRST_N and PORN are false paths
into the synchroniser, whose output is timed for recovery and removal.
The flow repairs and reports both corners, ss at 100 C and 1.60 V and ff
at -40 C and 1.95 V, with a hold and setup margin of 0.1 ns and a derate
of 0.95 early and 1.05 late. The stock clock tree builder makes a root
buffer and two leaf buffers for the 17 flops, which was kept.

==================  ==========  =====================================
figure              value       where
==================  ==========  =====================================
setup slack         75.81 ns    worse of slow and fast
hold slack          0.116 ns    worse of slow and fast
derate              5 %         as the flow wrote it back in its SDC
routing violations  0           detailed route
cells               94          17 flops, 33 repair buffers, 16 taps
==================  ==========  =====================================

The slacks, derate and violations are those of the flow bench on the run
of ``make flow`` for the controller with the shift count (``signoff sim``
of the flow bench at tt), and the cell count is that run's final report.
For the first controller, without the count, OpenSTA on the flow's final
database with one corner at a time put the worst setup path at slow (TLD
to TM_PTAT), the worst hold path at fast (shift register bit 3 to bit 4)
and the removal slack from the synchroniser at 0.22 ns. That split was not
run again. The flow bench reads the flow's own reports and refuses results
whose sources have changed since the run.

Failures met on the way:

Old word reloaded.
  The first controller kept its last word through a reset, so a TLD pulse
  without a new shift reloaded it. After a tester reset from the hold mode,
  one stray TLD edge held the core off again. The same held word could
  also be completed by fewer than eight new bits. Fix: the shift count
  above. The ctrl bench has both cases, and the first controller fails
  them (ctrl bench run by ``make ctrl`` on a copy without the count).

Slow and fast Liberty missing.
  The flow stopped after synthesis because the platform folder of the
  flow holds only the typical Liberty. The slow and fast lists now point
  into the PDK's own sky130_fd_sc_hd library folder.

Fault not caught.
  With ``$fatal`` at the end of a failed bench, signoff took the fault run
  as one that gave no value, so the fault did not count as caught, even
  when the script returned 0 after the counts. The signoff command now
  asks the bench for the counts alone, and the row fails on them.

Mixed-signal test-mode runs
---------------------------

Two benches run pg_test_ctrl in ngspice's d_cosim under Icarus against the
whole circuit. ``make cosim`` compiles the controller inside a small wrapper
(``benches/pg_test_ctrl_cosim.sv``, one input and one output vector) into
``build/pg_test_ctrl.vvp``, and ``.ci/run`` makes it before the sign-off.

The tester drives TCK, TDI, TLD and TRST_N with 5 ns edges through 100 Ohm
into 5 pF. These pins and PORN from pg_por enter the controller through
adc_bridges that switch at half the supply. The controller's outputs leave
through dac_bridges at the supply level with 2 ns edges and 10 kOhm into
TM_PTAT, TM_REF and RST, and an unknown output drives its pin to half the
supply. The outputs are loaded as in the other benches. A tester word is
nine TCK cycles at 10 MHz: the key 10110 and the 3-bit mode are shifted in
on the first eight rising edges, most significant bit first, and TLD is high
over the ninth, which loads the mode. TRST_N stays high in both runs.

=============  =========================================================
bench          sequence
=============  =========================================================
test_mode_run  power-up from zero, PTAT to TEST at 60 us, reference to
               TEST at 100 us, hold at 140 us, end at 180 us
ctrl_release   power-up from zero, hold at 40 us, reference to TEST at
               80 us (RST falls at 80.8 us), end 120 us after RST falls
=============  =========================================================

Each run checks that PORN rose before the first word and that every routing
edge follows the load edge of its own word, and stops with an error
otherwise. The first word after power-up takes effect, 6 ns after its load
edge. The figures below come from ``signoff sim signoff/polar_gauge.toml
BENCH --corner slow`` (ss, 1.62 V, passives high, extracted core). One run
takes about 12.5 s of CPU time.

===================================  =============  =======  =======
figure                               limit          -40 C    125 C
===================================  =============  =======  =======
test_mode_run.rst_powerup_v, V       at most 0.1    0.00174  0.00203
test_mode_run.iref_up_ua             3.75 to 6.25   4.4278   4.4474
test_mode_run.ptat_match_pct         at most 1      0.0059   0.0035
test_mode_run.ref_match_pct          at most 1      0.0230   0.0054
test_mode_run.hold_na                at most 50     0.0044   1.274
ctrl_release.release_settle_err_pct  at most 1      0.00041  0.0042
ctrl_release.release_iref_ua         3.75 to 6.25   4.4288   4.4477
ctrl_release.tm_ref_min_v, V         at least 1.45  1.6199   1.6199
ctrl_release.porn_min_v, V           at least 1.45  1.6190   1.6189
===================================  =============  =======  =======

The match figures compare the test-pin current with the same output read on
its own pin before the first word. The hold figure is the larger of the
test-pin and PTAT-pin currents 30 to 40 us after RST rises. The reference
on TEST is back within 1 % of its final value 0.7 us after RST falls
(slow, -40 C). The hold in ctrl_release lasts 40 us, so the drift of a long
hold is left to the rst_release bench.

Failures met on the way, both in the benches rather than the circuit:

Reset at time zero.
  The first power-up run reset the controller through TRST_N. d_cosim hands
  the module zeros on every input at time zero, and the bridges deliver the
  pin levels only after their 1 ns delay, so the run passed whether or not
  PORN reached the controller. Fix: the wrapper presents the pins as unknown
  for the first 10 ns.

Unknown outputs read as low.
  d_cosim reports an output only when it changes, so a controller that was
  never reset kept its pins low instead of at the undefined level. Fix: the
  wrapper holds its outputs low until 20 ns and then passes the controller's,
  so an output still unknown becomes a change. With PORN cut from the
  controller (scratch copy of test_mode_run at slow and -40 C), RST then sat
  at 0.81 V through power-up, the core stayed held (0.4 pA of reference at
  60 us), and the run stopped at its first routing check.

Model
-----

``model/polar_gauge.va`` is a continuous-time Verilog-A model of the whole
circuit, compiled by OpenVAF with ``make model`` into
``build/polar_gauge.osdi``. It drives the two output currents into its pins
IPTAT and IREF (a third pin, vss, is the return), with T from
``$temperature`` and dT = T - 300.15 K::

    I_P   = (n_f VT ln(N) + v_12 + vos_p) / R1   R(T) = R(T0) (1 + tc1 dT + tc2 dT^2)
    VEB3  = VG0 - (VG0 - VEB0) T/T0 - (eta - 1) VT ln(T/T0)
    I_V   = (VEB3 + vos_v) / R2
    IPTAT = m_p I_P
    IREF  = a I_P + m_v I_V

N = 8 is the emitter ratio of Q2 to Q1. I_P is the current in R1 and I_V the
current in R2. n_f, v_12, vos_p, vos_v, a, m_p and m_v are quadratics in dT. m_p
is IPTAT against the R1 current, and m_v is the copy of the R2 current in
IREF against that current. Both are within 1 % of one, and they are
fitted factors so that the pin currents, and not only the loop currents,
match the circuit. Each resistor has its own R(T0), tc1 and tc2. v_12 is
the delta VEB that a current mismatch of the PTAT pair Mp1 and Mp2 adds.
The fit sets it to zero, since the nominal pair's own ratio is already in
n_f, and only the mismatch records give it a value.

The model bench (``model/bench.py``, a command bench that lists all seven
leaves) first powers the whole circuit up from zero with ``uic`` at -40,
-20, 0, 27, 50, 75, 100 and 125 C, with the loads of the function bench, and
reads IPTAT, IREF and the node voltages settled between 80 and 100 us. A
point that still moves by more than 0.01 % between the two halves of that
window, or whose PTAT current is below 1 uA, stops the bench. The block runs
are then made at each of those temperatures and the settled voltages:

==============  ============================================  ================================
block           held at                                       gives
==============  ============================================  ================================
pg_mirrors      drains at A, B, C, D, IPO and IREFO, gate     a, m_p, m_v, and the emitter
                lines at GP and GV; a second copy with GV at  currents of Q1, Q2 and Q3
                VDD gives the PTAT weight alone
pg_pnp_array    emitter currents from the mirror run          VEB of Q1 and Q3, delta VEB
pg_res          R1 between B and EB, R2 between D and ground  R1, R2
both op-amps    inverting input at A (or C), BIAS and VDD at  vos_p, vos_v at the gate-line
                the loop's levels, output held at GP (or GV)  level, and in unity gain
                by a servo on the other input
==============  ============================================  ================================

The fit (``model/fit.py``) is linear least squares throughout: VG0, VEB0
and eta from VEB of Q3, n_f from delta VEB in volts, and the quadratics for
the rest. The parameters go to ``model_params.json`` in the run folder. The
bench then runs the compiled model at the same temperatures into the same
loads, checks that it gives the fit's own rho to within 1 ppm, and prints
the largest difference of rho = IREF/IPTAT from the circuit's as
ratio_err_pct. It also prints the rho error that each fitted term causes
alone, and blocks_err_pct, the error of rho computed from the block runs'
own values, which shows how well the block runs stand in for the loop.

The figures below come from ``signoff sim signoff/polar_gauge.toml model
--corner C`` (extracted core). Each term column is the largest change of rho
when that term's fit is replaced by its block run, in percent. The
resistors are exactly quadratic in the kit's model, and their column is
below 1e-8 % everywhere.

===========  =======  ======  ======  ======  ======  ======  ======  =======  ==========
corner       delta    VEB3    vos_p   vos_v   a       m_p     m_v     blocks   model_ratio
             VEB
===========  =======  ======  ======  ======  ======  ======  ======  =======  ==========
tt           0.0029   0.0015  0.0003  0.0001  0.0090  0.0012  0.0151  0.0011   0.0093
slow         0.0035   0.0015  0.0001  0.0001  0.0023  0.0018  0.0087  0.0013   0.0047
fast         0.0022   0.0015  0.0008  0.0006  0.0280  0.0007  0.0413  0.0010   0.0274
slow_rclow   0.0023   0.0015  0.0001  0.0001  0.0017  0.0015  0.0070  0.0010   0.0046
fast_rchigh  0.0033   0.0015  0.0008  0.0007  0.0372  0.0009  0.0547  0.0013   0.0350
===========  =======  ======  ======  ======  ======  ======  ======  =======  ==========

In their own units the residuals are at most 2.6 uV for delta VEB, 22 uV for
VEB3, 1.1 uV for vos_p, 10 uV for vos_v, 611 ppm for a, 18 ppm for m_p and
1466 ppm for m_v, a and m_v at fast_rchigh. The fitted VG0 is 1.100 to
1.102 V and eta 6.05 to 6.09. One run of the bench at one corner
takes 27 to 32 s of CPU, about 20 s of it in the whole-circuit start-ups.

Residuals removed from the first fit. None of them missed the row, but
together they reached 0.12 % (tt and slow) to 0.31 % (fast_rchigh) of rho:

Constant n_f.
  The kit's pnp has a low beta that falls at low current density (bf =
  16.6 with a recombination term, ne = 1.64), and temperature coefficients
  on its emission coefficient (tnf1, tnf2). With the emitter currents
  forced, delta VEB of the 1x and the 8x is therefore not exactly PTAT. A
  constant n_f left -96 to +135 uV at tt (-116 to +155 uV at fast), and
  the model's rho was then 0.11 to 0.19 % off. Fix: n_f is a quadratic in dT, which leaves
  at most 2.6 uV.

Constant mirror factors.
  m_v falls from 1.0008 at -40 C to 0.9980 at 125 C at tt (0.9902 at
  fast_rchigh), half of it between 100 and 125 C, and a turns up there.
  With constant m_p and m_v the model's rho was 0.01 % (slow_rclow) to
  0.21 % (fast_rchigh) off. Fix: quadratics, as for a. The hot
  end of m_v and a is now the largest term left.

Unity-gain offsets.
  In unity gain each op-amp's output sits at its common mode (0.52 to
  0.82 V), while in the loop it drives its gate line (0.73 to 1.61 V over
  the corners), and the offset follows the output level. At tt OTA-P reads 1 to 43 uV in unity
  gain against the loop's own V(B) - V(A) of 67 to 72 uV in the same
  bench, and the two lie up to 106 uV apart at fast_rchigh. OTA-V differs by
  up to 122 uV at tt and 176 uV at fast_rchigh. Fitted from the unity-gain
  runs, the model was off by up to 0.09 % (fast_rchigh) from this term. Fix:
  each op-amp is also run with its output held at the loop's gate-line
  level by a servo on its non-inverting input, which gives the loop's
  offset to within 0.1 uV at every corner and temperature, and vos_p and
  vos_v are fitted from that run. The unity-gain readings stay in the
  bench's report. A yield record that takes OTA-P's spread from the
  unity-gain ota bench should take the systematic part at the gate-line
  level, and ``make yield`` does so: it takes only the spread from the ota
  bench and keeps the fitted vos_p of the model bench.

The fault ``veb_loop_on_eb`` wires the inverting input of the veb loop's
op-amp to EB, the emitters of Q2, instead of C. R2 then carries Q2's
emitter voltage, which no block run sees, and model_ratio reads 4.85 to
4.89 % at the five corners in the fault's own run (signoff fault run of
``.ci/run`` at b82f9fd).

Temperature error over mismatch
-------------------------------

The nominal die read 1.15 to 1.23 C after the reciprocal fit (1.19 to
1.27 C after the resize below), but the landed circuit spread 0.544 C
sigma over the 30 samples of seeds 1 to 30 at slow and 1.62 V, with one
sample (8) at 2.56 C, and 0.705 C sigma with 4 of 30 beyond 2 C on a
second draw (``--seed 2``). The model's yield had drawn OTA-P's offset
alone and reported every sample within 2 C.

A term that changes with the sample reaches the error only through the
part of it that is not a gain or an offset of 1/T against the ratio. A constant current ratio of the pair adds
VT ln(m), which is proportional to T and scales I_P, and a constant change
of a, m_p, m_v or R2/R1 changes the ratio affinely, so the two-point fit
removes all of these. What is left is a delta VEB that is not
proportional to T (the loop's offset and the pair's intercept) and the
change of every mirror ratio with temperature. The model therefore takes
each per-sample term as a function of temperature from block runs over
temperature.

Error budget
~~~~~~~~~~~~

The tempco bench writes, at each of its 14 temperatures, V(B) - V(A),
delta VEB (V(A) - V(EB)), V(C), V(D) and the drain currents of Mp1, Mp2,
Mp3, Mpo, Mpa, Mv and Mvo. Since design review D1 the sign-off's tempco
bench reads no device, because Magic renames those of a drawn pg_mirrors;
the budget's runs are the tempco_budget bench (the tempco bench with the
device currents) in ``model/budget.toml``, a configuration of its own in
which pg_mirrors stays a schematic, and its device currents are those of
the schematic. On the same samples its tables equal the old tempco
bench's bit for bit. ``model/error_budget.py`` (``make budget``)
rebuilds each sample's ratio from them as

::

    rho = (IREF / (I_a + I_vo)) (I_2 / IPTAT) (a + m_v (R1/R2) (VEB3 + vos_v) / (dVEB_0 + VT ln(I_1/I_2) + vos_p))

which reproduces the bench's own ratio to its printed digits. Each term is
then put alone into the nominal run, and the change of the signed error at
the bow's peak (50 C) after the two-point fit is its share. A least-squares
fit of the whole change on the terms gives weights of 1.00 (largest terms)
and leaves 0.002 C, so the terms add. They are correlated through Mp2,
which appears in the pair, the weight and the IPTAT copy, so the whole
spread is about 10 % above their root sum of squares.

Sigma of each term in C, 30 samples at slow and 1.62 V, extracted core
(``signoff sim signoff/polar_gauge.toml tempco --corner slow --samples 30
--at vdd=1.62``, and ``--seed 2`` for the second draw):

==========================================  ========  ========  ========  ========
term                                        landed    landed    final     final
                                            seed 1    seed 2    seed 1    tt
==========================================  ========  ========  ========  ========
OTA-P offset, V(B) - V(A)                   0.351     0.389     0.260     0.230
IPTAT copy, IPTAT / I(Mp2)                  0.281     0.455     0.106     0.090
VEB/R copy, I(Mvo) / I(Mv)                  0.151     0.170     0.053     0.042
PTAT pair, VT ln(I(Mp1) / I(Mp2))           0.150     0.174     0.057     0.049
Q1 and Q2 at equal currents                 0.112     0.081     0.112     0.112
weight a, I(Mpa) / I(Mp2)                   0.040     0.055     0.015     0.011
OTA-V offset, V(D) - V(C)                   0.010     0.008     0.007     0.007
VEB of Q3, R1/R2, output path               0.004     0.005     0.003     0.003
root sum of squares                         0.511     0.654     0.312     0.279
all terms together, at the bow              0.562     0.754     0.340     0.306
worst error after the fit, sigma            0.544     0.705     0.340     0.306
worst error after the fit, largest          2.559     2.908     2.149     2.049
samples beyond 2 C                          1         4         1         1
==========================================  ========  ========  ========  ========

The final tt column is the same bench at tt and 1.62 V. The final circuit
on the second draw (``--seed 2``) reads, at slow and at tt: OTA-P 0.278
and 0.252 C, IPTAT copy 0.174 and 0.147 C, pnps 0.081 and 0.084 C, pair
0.066 and 0.057 C, VEB/R copy 0.063 and 0.050 C; worst error 0.392 and
0.349 C sigma, largest 2.351 and 2.232 C, one sample of 30 beyond 2 C at
each; with the fixed curvature term, largest 1.140 and 1.021 C. So the
sigma row (0.35 C), met on seeds 1 to 30, is not met at slow on the second
draw, and 1 C with the fixed term is not reached on every die. On the landed
circuit, once OTA-P's offset and the delta VEB intercept (the pair and the
pnps) are taken out, 0.32 C (seed 1) and 0.49 C (seed 2) remain, and almost
all of it is the output copies, the IPTAT copy first. A constant copy
ratio is a gain that the fit removes, but the copy's mismatch is
(gm/I) dVth, and gm/I falls with temperature as the PTAT current rises and
the mobility falls, so the error follows the ratio and not the gain. The
mirrors bench shows it directly: over 30 samples at slow the IPTAT copy's
ratio spreads 0.61 % at -40 C and 0.32 % at 125 C (final circuit; 0.67
and 0.35 % on the second draw).

Resizing
~~~~~~~~

For a mirror device at a fixed current in strong inversion, (gm/I) dVth
goes as 1/L whatever W is, because the overdrive grows with sqrt(L/W)
while dVth falls with sqrt(W L). The attempts, each run with the tempco
bench at slow, 1.62 V and 30 samples (seeds 1 to 30), extracted core:

1. Every device on GP and GV moved from 0.6/6 to 0.6/18 fingers (the same
   20, 21 and 10 finger counts, so a stays 21/20), and the cascode bias
   diode to 1.5/18 to keep its four times the mirrors' current density.
   The copies' and the pair's terms fell 2.7 to 2.8 times. Sigma 0.420 C,
   largest 2.271 C. The ptat loop's unity-gain frequency fell from 247 to
   167 kHz at slow, because the mirror's gm fell with its gm/I.
2. OTA-P's pair doubled (2 x 60/5 a side, redrawn) and the load moved
   from 8/12 to 8/20. The offset's sigma fell from 0.568 to 0.361 mV (ota
   bench at slow), but the load's larger gate lowered the mirror pole and
   the phase margins fell to 48.8 deg (ptat, fast) and 43.5 deg (veb,
   slow_rclow), below the locked 45 deg. Rejected before the tempco run.
3. The doubled pair kept, the load back at 8/12, and OTA-P's tail doubled
   (tail_w 16) with its Miller capacitor at 60 um a side. In weak inversion
   the pair's gm follows its current and the load's its square root, so
   the load's share falls by sqrt(2). The offset's sigma is 0.407 mV, the
   ptat loop crosses at 246 to 349 kHz with 55 to 66 deg, and the veb loop,
   which the larger pair slowed, takes 110 um a side and rz_l = 200 for
   69 to 87 deg. Sigma 0.333 C, largest 2.154 C, but the systematic offset
   rose to 0.11 to 0.12 mV.
4. The tail doubled again (tail_w 32, capacitor 100 um a side) and the pair
   at 2 x 120/5. Phase margins held (62 to 75 deg where the loop bench
   found its point), but the systematic offset rose to 0.32 to 0.41 mV
   against the row vos_p's 0.3 mV, power reached 106 uW at tt, and the loop
   bench found no operating point at slow_rclow. Rejected on the function
   bench.
5. Attempt 3 with OTA-P's second stage widened from 18/6 to 20/6
   (stage_w, a parameter of pg_ota_core for the ptat loop alone), which
   takes the systematic offset to 0.0004 to 0.027 mV at the five corners.
   This was the circuit until the margin work below: sigma 0.340 C, largest 2.149 C at slow;
   0.306 C and 2.049 C at tt (same bench at tt).

The sigma rows are met, and the row on every sample stays open. Sample 8
reads 2.149 C at slow: its OTA-P offset gives -0.39 C and its pnps -0.28 C
at the bow, a 2.5 sigma draw of the Q1 and Q2 term, which came from the
single Q1 (Q1 is now on two units, see Margin over five draws). The pnp term acts
through the pnps' beta and high-injection terms, which are not PTAT, and is
0.112 C sigma in every column. Chopping removes OTA-P's offset and the
pair, which together are about three quarters of the final budget's
variance.

The other mismatch rows on the second draw (``--seed 2``, slow, 30
samples, final circuit) read: iref_sigma 0.91 % (0.60 % on the CI draw),
pair_dveb_sigma 0.111 mV (0.152 mV) and vos_p_sigma 0.498 mV (0.406 mV),
each within its limit.

The stack holds at slow, 1.62 V and -40 C: the GP devices run at a VSG of
0.99 V with 0.44 V across them, the cascodes of A and B have 0.36 V with
the emitters at 0.82 V, and the cascode gate sits at 0.37 V (operating
point of the loop bench's deck at slow, extracted core, read with plain
ngspice). The output cascodes keep about 0.15 V with the test pin at
1.0 V, and testpin reads 0.045 % at slow (``signoff sim
signoff/polar_gauge.toml testpin --corner slow``).

The resize costs power (65.0 to 78.1 uW at tt, function bench) and area:
the GP and GV devices triple their gate area (about 1,660 um^2 in all), the
OTA pair doubles (drawn cell 3,433 um^2, pg_ota_pair configuration) and
the veb loop's capacitor grows from 90 to 110 um a side.

Failures behind this section:

Yield drawn from one term.
  ``make yield`` drew OTA-P's offset as a constant and every other spread
  as a constant gain or shift, which the two-point fit removes, so it gave
  every sample within 2 C while the transistors did not. The tempco bench
  then showed an intercept of delta VEB of 0.557 mV sigma that the model
  did not carry, and the budget above splits it into the pair (0.150 C)
  and the pnps (0.112 C), with the copies as a third term of the same
  size. Fix: the mirrors were resized as above, and the model now draws
  each term as a function of temperature (see the yield record).

Margin over five draws
~~~~~~~~~~~~~~~~~~~~~~

ngspice draws each device's mismatch in the flattened netlist's order from
one seed, so a change that adds or reorders devices is a new draw, and a
30-sample sigma carries about 13 % standard error. ``make draws`` runs every
sampled row on the draw that CI runs and on ``signoff sim --seed`` 2 to 5,
and ``doc/draws.py`` writes the record. On the circuit above (commit
8c2f05c, ``doc/draws_before_margin.rst``) five of 34 rows and conditions
missed on at least one draw. The static error's sigma at slow and 1.62 V
read 0.340, 0.392, 0.254, 0.438 and 0.347 C on the CI draw and seeds 2 to 5,
and the largest sample 2.149, 2.351, 1.762, 1.892 and 1.786 C. Every other
sampled row held on all five.

The aim was a sigma of at most 0.30 C at slow on every draw, which with the
draw's own spread means about 0.24 C on any one of them. The budget gave
two levers.

Q1 and Q2.
  Q1 moved to two units and Q2 to sixteen, so the area ratio stays 8 and
  delta VEB's random part falls by about the square root of two. The
  array is 5 x 8 with the 18 units of Q1 and Q2 in a 3 x 6 core (see
  Layout). pnp_dveb_per_k reads 181.33, 181.32 and 181.53 uV/K at tt, slow
  and fast (``signoff run signoff/pg_pnp_array.toml``, extracted array).
  The term-by-term budget was not run again on the new array. The
  first sign-off of the new array ended in ERROR because the planted
  emitter-open patch no longer applied to the new grid. The patch was
  written again for the 5 x 8 grid, and LVS catches it.

OTA-P's offset.
  The ptat loop's op-amp now has two pg_ota_pair cells in parallel and a
  core of its own, pg_ota_core_p, whose load pair (36/9 lvt) has each
  source degenerated by res_high_po 1.41/250 (57.9 kOhm at tt, about
  0.12 V, gm R of 1.4 at tt and 1.6 at slow). The second-stage sink
  follows D1 through a quarter-width copy of the second stage (2.5/6
  against 10/6) from the same source node. A copy of the degenerated load
  would need a degenerated second stage to track, which costs the stage
  most of its gm. The Miller capacitor is 75 um a side with 0.69/260 in
  series. OTA-V keeps pg_ota_core.

The op-amp's attempts were made before the pnp change joined them, with
the three drawn leaves extracted and the op-amp a schematic, on the ota,
loop, function and startup benches at slow unless stated. Attempts 1 to
5 were rejected on the CI draw alone, so no other draw was run for them:

1. Load 24/9 with 1.41/500 sources, second stage 8/6, two pair cells, the
   former Miller network. pm_ptat fell to -8 to +8 deg at the five
   corners, because the second stage lost gm and the two pair cells add
   input capacitance. Fix: a larger Miller capacitor and nulling resistor.
2. The sink copied from a degenerated load against an undegenerated
   second stage. The systematic offset moved 0.24 mV between tt, slow and
   fast (+0.045, -0.062 and +0.176 mV). Fix: the sink copies the second
   stage instead.
3. 24/9, 1.41/500, second stage 12/6, 75 um capacitor, nulling 0.69/260.
   vos_p_sigma 0.228 mV, but the dip on the 1 ms ramp at -40 C fell from
   96.2 to 65.8 %. The op-amp held the loop only from 1.43 V, too close to
   the POR trip near 1.40 V.
4. 48/9, 1.41/300, second stage 20/6, 70 um, 0.69/220. vos_p_sigma 0.234
   mV and 70 to 87 deg, but startup_dip fell to 48.7 % on the 10 us ramp
   (30 samples) and startup_settle rose to 0.78 %. The large load gate
   slowed D1 at power-up, and a strong second stage held GP up against
   the kick while the sink was still off.
5. 32/9, 1.41/300, second stage 12/6, 80 um, 0.69/260. vos_p_sigma 0.241
   mV, 74 to 87 deg, but the dip on the 1 ms ramp at -40 C reached 54.8 %
   on one sample. The degeneration's drop grows with the current while the
   kick holds GP low, and at twice the bias the op-amp needed 1.53 V.
6. 36/9, 1.41/250, second stage 10/6, 75 um, 0.69/260, the circuit as it
   stands. With the pnp change, vos_p_sigma reads 0.208 to 0.265 mV on the
   CI draw and seeds 2 to 5 (0.406 to 0.498 mV before, ``make draws``).
   The sign-off run of ``.ci/run`` at 0e7d13f (extracted core) reads
   pm_ptat 64.3 to 79.8 deg and pm_veb 68.9 to 87.6 deg at the five
   corners, vos_p 0.002 to 0.073 mV and power 65.2 uW at tt (78.1 before,
   since the second stage now runs less current).

Taken apart by keeping one group's mismatch at a time (a copy of the ota
bench that was not kept, one draw of 100 samples at slow), the offset is
now mostly the two pair cells, the load's share fell about threefold as
1 + gm R predicts, and the degeneration resistors, second stage and sink
add little. At slow, 1.62 V and -40 C
with the emitter at 0.85 V the load keeps 0.71 V above its saturation
voltage, a pair device 0.31 V and the tail 0.30 V, and D1 sits at 0.70 V
(0.66 V before). With the ota bench's ideal bias the op-amp holds its
offset down to a 1.25 V supply (1.32 V before).

The start-up lost some margin at the release of the kick. Over the five
draws of ``make draws`` the least dip is 75.4 % (78.9 % before), and
the largest settling error 0.18 % (0.22 % before), against 50 % and 1 %.
startup_dip_cold at fast_rchigh, -40 C, reads 61.0 % against 50 % in the
sign-off run at 0e7d13f (72.8 % on the circuit before the op-amp change,
startup bench at that corner).

With both changes every one of the 34 sampled rows and conditions holds
on all five draws (``doc/draws.rst``, ``make draws`` on commit 0e7d13f,
extracted core). The static error's sigma at slow and 1.62 V reads 0.208,
0.215, 0.249, 0.188 and 0.231 C on the CI draw and seeds 2 to 5 (0.169 to
0.219 C at tt), the largest sample 1.634 to 1.833 C, and the largest with
the fixed curvature term 0.424 to 0.623 C. vos_p_sigma reads 0.208 to
0.265 mV. The readout's fixed curvature coefficient was not derived again
for the new circuit, and the nominal error with it is 0.067 to 0.125 C
over the corners and supplies (tempco bench, CI draw's nominal runs). The
yield and tempco-mismatch records, and the budget table above, stand for
the circuit before this work and were not run again. The sign-off run of
``.ci/run`` on a fresh clone of 0e7d13f printed the same value as the
record's CI draw for each of the 635 rows and conditions they share, and
the same por values as the run on 8c2f05c.

Chopped mode
~~~~~~~~~~~~

CHOP clocks the ptat loop between two static states. pg_chop buffers it
and makes two phases that never overlap, PH1 while CHOP is low (the
straight state, as the locked rows judge it) and PH2 while it is high
(crossed), each with its complement. A NOR pair takes each phase from the
far end of the other's driver chain, and the gap between them at half
supply is 0.50 ns at tt, 0.70 to 0.76 ns at slow and 0.39 to 0.40 ns at
fast (a copy of the chop bench with the phases saved, nominal, not kept).
Three switch sets act on the loop, all transmission gates of lvt devices:

- the input chopper in pg_chop, which puts the op-amp's in+ on B and in-
  on A in PH1 and crosses them in PH2;
- the pair swap in pg_chop, after the cascodes, which takes Mp1's current
  (pg_mirrors' P1) to A and Mp2's (P2) to B in PH1 and crosses them in
  PH2. Its gates are driven by the other phase's complement, so it makes
  before it breaks and the cascodes' current always has a path;
- the output chopper in pg_ota_core_p, which makes xml1 the diode and D2
  the output in PH1, and xml2 the diode and D1 the output in PH2. Each
  pair device stays on its own load device, and the second stage's sink
  (xm7) hangs on the load's gate line G, which is the diode side in either
  phase (design review C1).

At slow the pair swap drops 11.9 mV between P1 and A (A near 0.82 V,
1.78 uA) and 1.9 mV at fast. The output chopper's gates sit at D1 and D2,
0.69 V at slow and 1.39 V at fast, where each is about 5.4 and 3.0 kOhm.
Without mismatch the two static states are mirror images, so CHOP held
high gives the figures of CHOP held low to every printed digit (function
and loop benches at the five corners).

The chop bench powers the core up from zero with CHOP at 50 kHz and
averages over whole periods, and the tempco_chop bench does so at five
temperatures (-40, 0, 42.5, 85 and 125 C, both fit points among them).
In the sign-off run of ``.ci/run`` at 0d05afc (CI draw, slow, 1.62 V, 30
samples) the chopped error after the reciprocal fit spreads 0.138 C sigma,
and with the fixed curvature term every sample lies within 0.315 C,
against 0.223 C and 0.438 C in static mode on the same corner and draw.
The averaged V(B) - V(A) spreads 0.026 mV sigma (every sample within
0.084 mV), against 0.250 mV for the static op-amp's offset in unity gain.
What is left is mostly the output copies, which chopping does not touch.
Over the CI draw and seeds 2 to 5 (``doc/draws.rst``, ``make draws`` on
commit 3a96cb1, extracted core) the chopped sigma reads 0.138, 0.135,
0.167, 0.126 and 0.147 C, the largest sample with the fixed term 0.247 to
0.403 C, the averaged V(B) - V(A) 0.063 to 0.084 mV at most, and the
ripple 5.55 to 7.22 % at most. On the same draws the static sigma reads
0.193 to 0.274 C and the largest sample with the fixed term 0.438 to
0.730 C. Every one of the 30 sampled rows and conditions holds on all five
draws. The least start-up dip is 69.5 % (seed 5, 10 us ramp, -40 C),
against 75.4 % before the chopper.

Ringing after each transition.
  The chop bench over 30 samples at slow showed each output ringing after
  every CHOP edge, with a first peak 1.3 us after the edge and the peak to
  peak over a period up to 2.4 times the step between the half periods
  (7.96 % against a step of 3.55 % on the worst sample). The averages did
  not move, since the loop settles well inside a half period. The static
  loop does the same: a 50 nA current step into A at slow overshot by
  71 %, and a 0.5 mV step in series with the op-amp's input by 69 %,
  although the loop bench read 65 deg of phase margin at GP. The closed
  loop from the op-amp's input to IPTAT peaked 2.5 times (8 dB) near
  400 kHz. The cause is the op-amp bias: Mpb copies GP into the bias
  diode, so both op-amps' tail currents follow GP at once and the ptat
  op-amp answers its own output through its tail. 100 pF on BIAS took the
  overshoot to 31 %, and 100 pF on the cascode bias or on GV changed
  nothing. A larger Miller capacitor (100 um a side, 63 %) or a nulling
  resistor of twice or half the value (88 and 91 %) did not help.
  Fix: 1 pF (cap_mim_m3_1, 22.4 um a side) from the copy's drain nb to
  VSS, a pole near 0.5 MHz in the bias current. The step overshoot falls
  to 37 % and the closed-loop peak to 1.33 times, and pm_ptat rises from
  51.2 to 72.0 deg to 63.7 to 99.0 deg over the five corners, both states
  (loop bench, nominal). 2 pF and 5 pF slowed the bias at the release of
  the kick and took the dip on the 10 us ramp at slow and -40 C from
  81.4 % to 72.0 and 64.8 %; 1 pF leaves it at 81.4 %. These runs were
  copies of the function, loop and startup decks with the capacitor
  added, nominal at slow, not kept. The capacitor is a new device, so it
  is a new mismatch draw. On it the ripple at slow reads 5.84 % at most
  over 30 samples (chop bench), 1.6 times the largest step.

The ripple rows were first drafted at 5 % for the reference, which three
of 30 samples missed through the overshoot, then at 10 % for both outputs,
and raised to 15 % while the ringing stood. With the bias filter they are
back at 10 %, about 3.5 sigma of the step times the remaining overshoot.

Start-up path with CHOP running.
  The start-up figure of the locked rows, the largest sum of the two
  start-up rails' currents once settled, read about 11 uA with CHOP
  running. Each CHOP edge bounces VDD by about 1.7 mV through the bench's
  10 Ohm, and the rails carry 5 to 6.8 uA of displacement current for a
  few nanoseconds, netting -0.04 to -0.07 fC an edge. Between edges each
  rail carries 0.08 nA at -40 C and about 1.0 nA at 125 C. The chopped
  start-up rows therefore judge each rail's current averaged over whole
  CHOP periods, which keeps the standing current and cancels the edges'
  charge. The static rows keep their own figure.

1 ms ramp with CHOP running.
  A CHOP edge on the supply ramp's corner or on the run's last time point
  stopped the 1 ms run with a time step too small at VSSS. The clock now
  starts 2.5 us after the end of the ramp.

CI time.
  ``.ci/run`` on a fresh clone of 13500bb with an empty HOME took 1,981 s
  on 8 cores (the whole sign-off's spec stage 1,707 s), against 1,180 s
  before chopped mode. The chopped rows add the five-temperature tempco
  at every corner and both supplies with 30 samples at slow, the chop
  bench with 30 samples at slow, the chopped start-up and the chopped
  model bench. That misses the aim of 30 minutes by about 3 minutes and
  stays under 45. The largest shares are the 30-sample chopped tempco
  (about 1,500 CPU-s) and the chop bench's samples (about 600 CPU-s);
  neither has been shortened yet.

Block runs over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirrors bench (``benches/mirrors.sp``) holds pg_mirrors alone with
its drains at the settled levels of the loop, from the nominal tempco
bench at slow and 1.62 V (A and C from about 0.82 V at -40 C to 0.53 V at
125 C, IPO and IREFO at 0.6 V plus the 10 kOhm drop). Two bench servos
drive GP and GV so that the Q1 branch carries the loop's PTAT current and
the D branch its VEB/R current at each of the tempco bench's 14
temperatures. The levels are the circuit's, so the bench does not depend
on the device sizes. It writes ``mirrors.dat`` and prints, from the
branch currents:

========================  ======================================================
figure                    definition
========================  ======================================================
v12_m40_mv, v12_125_mv    v_12 = VT ln(I(Mp1)/I(Mp2)) at -40 and 125 C
v12_icpt_mv               value at 0 K of the least-squares line of v_12 against
                          absolute temperature, the part that acts on the fit
                          as an offset
a_m40, a_125              a = I(Mpa)/I(Mp2)
m_p_m40, m_p_125          m_p = I(Mpo)/I(Mp2)
m_v_m40, m_v_125          m_v = I(Mvo)/I(Mv)
servo_err_ppm             largest branch current error of the servos; the other
                          figures are printed only below 1000 ppm with both
                          gate lines inside the supply
========================  ======================================================

A servo of plain high gain found a false point at -25 C with GV at
-9.4 kV, where the device model gave a current it never gives inside the
supply. Each servo output is therefore a tanh that stays between 0 and
1.8 V, and the bench checks that the gate lines stay inside the supply.

Since design review D1 the bench reads every current at a port's drain
ammeter, because Magic renames the devices of a drawn pg_mirrors. A, B, C,
IPO and D carry Mp1, Mp2, Mp3, Mpo and Mv alone; IREFO carries Mpa and
Mvo together. A second operating point of the same instance, with a
select source moved by ``alter`` so that GV sits 0.4 V above VDD (Mv and
Mvo off), gives Mpa alone, and Mvo is the difference of the two passes.
With GV at VDD the off Mvo still leaked into IREFO at 125 C (1.1 nA at
tt, 4.6 nA at fast), and its threshold mismatch against Mv's moved the
sigma of m_v at 125 C by 0.3 % at tt and 1.3 % at fast; 0.4 V above VDD
leaves the junctions' 55 pA, as much at D as at IREFO, and the second
pass takes I(D) from I(IREFO). The bench prints its figures only when the
second pass holds the PTAT branches within 10 ppm of the first (the
solver leaves about 3 ppm; another mismatch draw would move them by
thousands). On the CI draw every sigma it prints equals the device reads'
to its printed digits at slow, tt and fast, and a and m_v stay within
2e-6 of them sample by sample. The port reads carry about 1e-6 of the
current in numerical noise (about 40 nV in v_12), so pair_dveb_sigma
reads 0.1520028 mV at slow against the device reads' 0.1520025 mV. On
seeds 2 to 5 at slow (``signoff sim signoff/polar_gauge.toml mirrors
--seed N``, the old deck and the new on commit 3b9ef1c) the two differ by
at most 3.4e-5 of pair_dveb_sigma, 3e-6 in any sample's a, m_p or m_v and
6e-5 mV in its v_12 intercept.

The row pair_dveb_sigma judges the sigma of v12_icpt_mv over 30 samples
at slow against 0.2 mV (``signoff sim signoff/polar_gauge.toml mirrors
--corner slow --samples 30``, schematic pg_mirrors). The circuit before the
resize missed it with 0.402 mV: v_12 spread by 0.374 mV at -40 C and 0.349
mV at 125 C, nearly a constant voltage, because Mp1 and Mp2 (12/6 lvt, 20
fingers) ran near 0.2 V of overdrive, where VT times a current mismatch
hardly changes with temperature. With the mirrors on 0.6/18 fingers it
reads 0.152 mV (v_12 0.135 mV at -40 C and 0.121 mV at 125 C).

The ota bench also writes ``ota_temp.dat``, both op-amps' offsets in unity
gain at the 14 temperatures. It runs that sweep after the figures that
vos_p_sigma judges, which stay as they were (0.568 mV at slow before the
resize, 0.406 mV after it).

Yield record
~~~~~~~~~~~~

``make yield`` fits the model at slow at 1.62 and 1.98 V (model bench)
and runs each block with 30 samples at slow: the mirrors and ota benches
over temperature, and the pg_res and pg_pnp_array benches at the corner's
temperature. For each sample of a run over temperature it fits a
quadratic in dT through every term (v_12, a, m_p, m_v from the mirrors
bench, vos_p and vos_v from the ota bench), and subtracts the quadratic of
the same bench without mismatch. Each of the 500 model samples draws these
coefficients from a multivariate normal with the 30 samples' mean
deviation and covariance, and adds them to the fitted model. The terms of
one block are drawn together, because v_12, a and m_p all divide by
I(Mp2) and are correlated, while the blocks are independent. R2/R1, VEB0
and the scale of n_f are drawn as constants, as before. The record
fails when a term shows no spread or a run is missing.

Each sample is read through the plain reciprocal fit and through the same
fit less the readout's fixed curvature term. The record is judged against
the tempco bench's 30 fixed-seed samples at slow and 1.62 V: the model's
sigma must lie within 20 % of the transistors', or within 0.05 C where
that sigma is below 0.25 C. Figures from ``make yield RECORD_CORES=7``
after ``make tempco-mismatch`` (model from the extracted core, block runs
at slow, seed 1), before and after the mirror resize:

=====================  =======  ===========  ===========  ==========  ===========
readout                circuit  model sigma  transistor   within 2 C  largest
                                at 1.62 V    sigma        (both       (both
                                                          supplies)   supplies)
=====================  =======  ===========  ===========  ==========  ===========
reciprocal fit         before   0.527 C      0.544 C      94.6 %      2.849 C
fixed curvature term   before   0.325 C      0.310 C      100 %       1.807 C
reciprocal fit         final    0.314 C      0.340 C      99.4 %      2.415 C
fixed curvature term   final    0.179 C      0.181 C      100 %       1.204 C
=====================  =======  ===========  ===========  ==========  ===========

Every comparison holds on the judged draw. On the second draw
(``--seed 2``) the transistors spread 0.392 C (plain) and 0.221 C (fixed)
on the final circuit, and the model's sigma lies 0.077 and 0.043 C below,
just inside the rule (0.078 and 0.050 C). The yield drawn again with
numpy's seed 2 (``model/yield_record.py --samples 500 --seed 2``, same
block runs and transistor runs) gives 0.312 and 0.174 C, 99.2 % within 2 C
and a largest error of 2.347 C. It holds on the judged draw and misses the
rule against the second transistor draw by 0.002 C (plain), so the model
sits at the low edge of what the transistors show. Before the resize the second draw read 0.705 and
0.425 C, which the model missed by 0.178 and 0.100 C. The sigma of 30
samples has a spread of its own of about 13 %. With the terms of each block
drawn independently, the final model's sigma is 0.311 C (plain) and
0.176 C (fixed). With the fixed term 99.8 % of the model's samples lie
within 1 C, the largest at 1.204 C.

Chopped mode uses the same model with its own parameter set, fitted by the
model_chop bench (``model/bench.py --chop``), which runs the whole circuit
with CHOP at 50 kHz and averages over 70 to 110 us. vos_p(T) is the loop's
averaged V(B) - V(A). v_12(T) is the loop's averaged V(A) - V(EB) less the
pnp array's own delta VEB at the mirrors' currents, and for a mismatch
sample the change of that average from the nominal chopped run. a and m_p
are taken against the mean of I(Mp1) and I(Mp2), because R1 carries Mp2
in one state and Mp1 in the other. In the chopped run at slow and 1.62 V
(tempco_chop_budget bench of ``model/budget.toml``, 30 samples) the pair's
own averaged term has an intercept of 0.0006 mV sigma, while the change of
the averaged delta VEB has 0.242 mV: chopping removes the pair and leaves
the pnp array's own mismatch, which static mode draws only as a constant
scale of n_f. Given each sample's own terms, this decomposition follows
the transistors with a difference of 0.004 C sigma (plain) and 0.013 C
(fixed term); a and m_p against Mp2 alone gave 0.057 and 0.037 C, and
v_12 from the pair term alone 0.077 and 0.058 C. model_ratio_chop reads
0.0028 % at tt (0.0021 % at slow and 0.0082 % at fast, model_chop bench
run with ``signoff sim``).

``make yield`` now gives both modes and both readouts. Sigma at slow and
1.62 V (``make tempco-mismatch`` and ``make yield``, RECORD_CORES=2, on the
circuit of commit bb5ab7d, before the bias filter of the chopped-mode
section; neither record was run again on the filter's new draw):

=======  ==========  ==============================  ================  ================  ==========
mode     readout     transistors (CI draw / seed 2)  model, own terms  model, 500 drawn  within 2 C
=======  ==========  ==============================  ================  ================  ==========
static   plain       0.184 / 0.214 C                 0.194 C           0.220 C           100 %
static   fixed term  0.092 / 0.117 C                 0.106 C           0.122 C           100 %
chopped  plain       0.137 / 0.146 C                 0.138 C           0.157 C           100 %
chopped  fixed term  0.081 / 0.076 C                 0.083 C           0.088 C           100 %
=======  ==========  ==============================  ================  ================  ==========

Every comparison holds under the rule of 0.05 C, since every transistor
sigma is below 0.25 C. The largest of the 500 drawn parts is 1.926 C
(static, plain), 0.715 C (static, fixed), 1.767 C (chopped, plain) and
0.552 C (chopped, fixed). Taken apart on the static runs
(``model/error_budget.py``, no new simulation), the static sigma at slow
is mostly the IPTAT copy (0.131 C), OTA-P's offset (0.110 C), the pnp
array (0.075 C), the VEB/R copy (0.064 C) and the pair (0.055 C). The
pnp array's part that is not proportional to T is not drawn in static
mode; it needs a 30-sample block run of pg_pnp_array over temperature,
which has not been made.

Model against the transistors, sample by sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make tempco-mismatch`` runs the tempco bench on the 30 fixed-seed samples
at slow and 1.62 V, and on a second draw (``--seed 2``), and gives the
model each sample's own terms. vos_p and vos_v are the loop's own V(B) -
V(A) and V(D) - V(C), and v_12, a, m_p and m_v come from the mirror
currents that the tempco bench writes, as the change from the nominal run.
Since design review D1 these runs are the tempco_budget bench of
``model/budget.toml``, where pg_mirrors stays a schematic (see Error
budget), and ``make yield`` reads its transistor sigmas from them.
Figures from ``make tempco-mismatch``, which runs ``signoff sim
signoff/polar_gauge.toml tempco --corner slow --samples 30 --at vdd=1.62``
with and without ``--seed 2`` (extracted core), before and after the
mirror resize:

===========  ==========  =======  ===========  ===========  =========== ===========
draw         readout     circuit  transistor   model sigma  correlation scatter
                                  sigma                                 (sigma of
                                                                        difference)
===========  ==========  =======  ===========  ===========  =========== ===========
fixed seeds  plain       before   0.544 C      0.480 C      0.931       0.200 C
fixed seeds  fixed term  before   0.310 C      0.232 C      0.790       0.191 C
seed 2       plain       before   0.705 C      0.642 C      0.970       0.176 C
seed 2       fixed term  before   0.425 C      0.342 C      0.932       0.163 C
fixed seeds  plain       final    0.340 C      0.297 C      0.947       0.112 C
fixed seeds  fixed term  final    0.181 C      0.150 C      0.843       0.097 C
seed 2       plain       final    0.392 C      0.389 C      0.978       0.083 C
seed 2       fixed term  final    0.221 C      0.228 C      0.940       0.078 C
===========  ==========  =======  ===========  ===========  =========== ===========

With only the loop offset, the model had followed the transistors with a
correlation of 0.67. The pair's intercept from the loop's currents has a
sigma of 0.321 mV, against 0.557 mV for the intercept of the whole delta
VEB change (V(A) - V(EB)) on the same samples, so part of the delta VEB
intercept comes from the pnp branch and is not drawn. Before the resize
the model's sigma stayed 0.06 to 0.08 C below the transistors', and the
fixed readout on the fixed seeds missed the 20 % comparison (0.232 against
0.310 C). After it the model lies 0.04 C below at most on the fixed seeds
and within 0.01 C on the second draw, and every comparison holds. The pnp
term (0.08 to 0.11 C in the budget) is still drawn only as constants;
separating it needs a block run of pg_pnp_array over temperature with
mismatch, which has not been made.

Readout curvature term
----------------------

After the reciprocal fit every corner keeps the same bow, the curvature of
VEB, (eta - 1) VT ln(T/T0), which the fit's two points cannot follow: 1.19
to 1.27 C at the five corners and both supplies, largest near 50 C, with
the corners within 0.08 C of each other (sign-off run of ``.ci/run`` at
e3e85bb, tempco bench, extracted core, no mismatch). Because the bow belongs to the design, the readout subtracts one
fixed polynomial in the fitted temperature, zero at -40 and 125 C, with the
same coefficients for every die, corner, supply and mode. The formula and
the coefficient are in the datasheet; ``measure/pgmeasure.py`` holds them
and prints the corrected error as temp_err_fixed_c.

``make curvature`` fits the term to the tempco bench at tt and 1.8 V by
least squares on the fitted temperature, and keeps the fewest coefficients
that leave at most 0.1 C there. Before the mirror resize one coefficient
(1.716e-4 /C) left 0.072 C and the corners read 0.067 to 0.099 C at 1.62
and 1.98 V. A second coefficient, c1 = 3.24e-7 /C^2 with c0 = 1.733e-4 /C,
would have taken the typical run to 0.006 C and the corners to 0.010 to
0.043 C (worked out from the same runs' tempco.dat files, not run through
the bench); the row does not need it, so the term keeps one. On the final
circuit the coefficient is 1.787e-4 /C, the typical run is left at 0.061 C
and the corners read 0.060 to 0.090 C (row temp_error_fixed, limit 0.3 C,
sign-off run at e3e85bb). The coefficient must be derived again with ``make
curvature`` whenever the core changes, and the constant in
``measure/pgmeasure.py`` replaced.
