Design review
=============

The plan was reviewed before design work by reviewers who worked concrete
failing cases through it. This table keeps each finding, its severity, the
fix taken in the design and the test or run that now covers it. Findings
R1 to R10 come from the first review of the plan; S1 and S2 from a second
reading of the plan and the specification; L1 to L5 from the review of the
later-work plan, made after the first circuit; C1 to C5 from the review of
the plan for accuracy over mismatch, made once the whole specification
stood; D1 to D5 from the review of the plan to draw the remaining leaves,
made once the static resize had landed. D3 and D4 are entered with
what stands now, since the leaves they concern are not drawn yet. P1 came
from a later start-up run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - pfet_01v8 needs VSG of about 1.2 V at -40 C, so a long-L mirror at
       ss and 1.62 V leaves no room for the cascode gate or the op-amp
       input devices.
     - high
     - Every PMOS that stacks with an emitter voltage or a gate line is
       pfet_01v8_lvt. The simulator gives 0.77 V for lvt against 1.23 V
       for pfet_01v8 (W/L = 2, 1 uA, ss, -40 C, device check).
     - device check (``make devices``, design notes); function, line and
       tempco at the slow corner
   * - R2
     - A trip made of a VSG and a VEB lies above 1.62 V cold and near
       0.6 V hot, so no fixed window exists.
     - high
     - pg_por trips at (1 + r_top/r_shunt) VEB plus a scaled delta-VEB of
       its own 1:8 pnp pair; 1.374 to 1.429 V at tt, slow and fast, -40
       and 125 C and 30 samples (sign-off run of ``.ci/run``, extracted
       core); its sensing branch is switched off at the end of the pulse.
     - por bench (project row por_trip) with 30 samples at tt, slow and
       fast, -40 and 125 C; startup at slow on both ramps
   * - R3
     - A dead or false start passed a settle figure judged against its own
       final value; a crossing of 1.62 V at the pin never fires behind a
       source impedance.
     - high
     - The startup bench prints the final reference current (row
       startup_live), gives 100 % when an output is below half its live
       value, and takes its time origin from the end of the source ramp.
     - startup bench; pytest cases of a flat zero waveform and of a false
       point in ``tests/test_pgmeasure.py``
   * - R4
     - At slow, a 1.0 V test pin leaves the output cascode and an NMOS-only
       switch without headroom.
     - medium
     - Transmission gates of lvt devices (drop 12.9 mV at 5 uA, slow,
       testmux bench in the sign-off run, schematic); the unselected pins are held at 0.6 V in the bench.
     - testpin at every corner; testmux bench
   * - R5
     - One compensation for both loops leaves the veb loop near 20 deg or
       the ptat loop slow; the ptat loop's net feedback is R1.
     - high
     - Each loop has its own op-amp parameters (pg_ota_ptat, pg_ota_veb).
       The veb op-amp runs at an eighth of the ptat op-amp's tail current
       with 24 pF and a sink from the bias line (16 pF until the input
       pair doubled, see C3).
     - loop bench at every corner (pm_ptat, pm_veb); startup at slow
   * - R6
     - An unknown RST at power-up fights the kick and holds the core at
       zero.
     - high
     - The hold is enabled only after the power-up pulse, so the kick wins
       while it runs; PORN resets the controller during the power-up pulse.
     - por bench, RST held high from power-up; test_mode_run with the
       controller in d_cosim and TRST_N high (row test_mode_rst_low, slow,
       -40 and 125 C); ctrl bench case "power-up pulse"
   * - R7
     - kick_na counts pg_por's own current twice.
     - low
     - Kept as an upper bound. After the pulse pg_por draws 0.15 to
       3.11 nA over the five sign-off corners at -40 and 125 C (por_idle
       row, sign-off run of ``.ci/run``, pg_por schematic).
     - startup (startup_path row)
   * - R8
     - An lvt pair of 60 um^2 gives 1.0 mV of offset sigma.
     - medium
     - The pair is 600 um^2 a side and the load 96 um^2 a device (8/12),
       with the ptat op-amp at twice its first tail current, for 0.406 mV
       of offset sigma at slow (ota bench, 30 samples, sign-off run of
       ``.ci/run`` at e3e85bb, extracted pair; 0.568 mV with 300 um^2 a
       side before).
     - function with 30 samples at slow (iref_sigma); ota with 30 samples
       at slow (vos_p_sigma)
   * - R9
     - Sixty 1 ms start-up runs dominate the sign-off time.
     - medium
     - The startup deck saves only the vectors it measures and limits its
       step to 100 ns. ``.ci/run`` took 13 min 6 s on 8 cores on a fresh
       clone, with DRC, LVS and extraction of the three drawn cells.
     - ``.ci/run`` time
   * - R10
     - The plan said the linear fit cannot meet both rows; it can, for
       a = 1.00 to 1.02, with no margin.
     - low
     - The reciprocal fit is judged; the linear fit is printed beside it.
     - tempco (temp_err_c and temp_err_lin_c)
   * - S1
     - Releasing RST fires the kick, and a PORN pulse on that release would
       reset the controller and take the reference off TEST.
     - high
     - PORN is a buffered copy of the power-up "done" state and never
       moves on an RST pulse.
     - por bench (porn_rst_min_v); ctrl_release with the controller in
       d_cosim (rows release_tm_ref and release_porn, slow, -40 and 125 C)
   * - S2
     - After a long hold the cascode gate drifts to VDD; a cascoded ptat
       copy feeding the op-amp bias would then stay off, since the kick
       pulls only GP and GV.
     - high
     - The ptat copy that feeds the bias line is uncascoded, so the kick on
       GP restarts the bias and the cascode bias with it.
     - rst_release bench: 100 ms hold, then release, at slow, -40 and 125 C
   * - L1
     - OTA-P forces V(B) = V(A) + vos, so I_P = (delta-VEB + vos)/R1; with
       0.5 to 0.8 mV of systematic offset the ratio moves 0.7 to 1.1 % at
       -40 C, beyond the model's 0.5 %.
     - serious
     - The offset is brought under 0.11 mV at every corner (see L2). The
       model carries vos_p(T), vos_v(T), a(T) and the two mirror factors
       as quadratics, fitted at each corner from block runs. The op-amps
       are run with their outputs held at the loop's gate-line level,
       because in unity gain their offsets differ from the loop's by up to
       0.18 mV. model_ratio is 0.0009 to 0.0089 % at the five corners
       (model bench, extracted core, sign-off run of ``.ci/run`` at
       e3e85bb; 0.005 to 0.035 % before the mirror resize), and the fit's
       residual term by term is in the design notes.
     - function (vos_p row); model bench, row model_ratio at every corner;
       fault veb_loop_on_eb
   * - L2
     - The spreads the yield record was to draw change only the gain and
       offset that the two-point fit removes; OTA-P's offset is what
       survives, about 0.4 C a millivolt.
     - serious
     - OTA-P's sink now mirrors a whole copy of its load, its pair is
       300 um^2 a side at L = 5, and its load is 8/12: systematic offset
       under 0.11 mV at every corner and 0.568 mV sigma at slow
       (sign-off run of ``.ci/run``, extracted pair). Since C3 the pair
       is 600 um^2 a side at twice the tail current: 0.406 mV sigma and
       at most 0.027 mV systematic (sign-off run at e3e85bb). The
       temperature error at tt fell from 1.56 to 1.64 C to 1.17 to 1.21 C
       (tempco bench at tt, both supplies, extracted core). The yield
       record draws vos_p(T) from the ota bench's 30-sample run over
       temperature and fails when its spread is zero (see C4 for the
       other terms).
     - function (vos_p, every corner); ota with 30 samples at slow
       (vos_p_sigma); tempco (temp_error); ``make yield`` and
       ``make tempco-mismatch`` (outside CI)
   * - L3
     - A command bench sees only the cells in its cell key, so a model
       bench naming two cells would read the drawn pair from its
       schematic.
     - medium
     - The model bench lists all seven leaves in its cell key, so the
       drawn pair, array and resistors are read from their extracted
       layouts in its whole-circuit and block runs.
     - model bench (cell key of the configuration)
   * - L4
     - A reset released through two TCK flops also holds the shift
       register, so the first command after power-up is lost.
     - medium
     - The controller's shift register has no reset; only the mode
       register and outputs are reset through the synchroniser. A count of
       fresh shifts, cleared by the reset directly, guards the load, so a
       TLD pulse alone never reloads the word held through a reset.
     - ctrl bench cases "first command after power-up", "command after
       reset mid-shift", "command after trst_n" and "third edge" (rows
       ctrl_bench and ctrl_reset); test_mode_run, whose first word after
       power-up takes effect (slow, -40 and 125 C)
   * - L5
     - After the power-up pulse the timer is held at VDDS and the trip
       branch is off, so a dip below the core's minimum supply fires no
       new pulse and a core that falls to zero stays there.
     - medium
     - A 1 ms dip to 0 V at slow left the core dead. pg_por now keeps the
       supply level of its last pulse on a small capacitor and empties the
       timer node when VDDS falls under about two gate voltages, so the
       next trip gives a whole pulse, with no current from VDDS while the
       supply is steady. Every dip of the record now recovers within 1 %.
     - ``make brownout`` (outside CI), recorded in the crossings page;
       por_idle in CI
   * - C1
     - An output chopper that swaps the pair's drains between the load
       devices and also which load is the diode makes two crossings, so
       with the inputs crossed the op-amp's sign reverses in one state and
       the ptat loop latches on.
     - serious
     - Each pair device stays on its own load device. The output chopper
       in pg_ota_core_p moves only the diode connection (D1 or D2 to the
       gate line G) and the output (D2 or D1 to the second stage and the
       Miller network), and the second stage's sink hangs on G, the diode
       side in either state. CHOP held at either level is a whole loop of
       negative feedback: the loop gain at 100 Hz is positive at both
       levels at every corner, and CHOP held high is live with the phase
       margins of CHOP held low.
     - rows ptat_loop_sign (CHOP low and high), chop_high_live,
       pm_ptat_chop_high and pm_veb_chop_high at every corner; the planted
       fault output_chopper_static (row chop_live)
   * - C2
     - Mp1 and Mp2 already run near 0.2 V of overdrive (gm/I about 10/V),
       so more overdrive alone cuts VT times their mismatch only about 1.5
       times.
     - medium
     - At a fixed current (gm/I) dVth goes as 1/L, so every device on GP
       and GV moved from 0.6/6 to 0.6/18 fingers with the finger counts
       kept (a stays 21/20), and the cascode bias diode to 1.5/18. The
       pair's term fell from 0.150 to 0.057 C sigma at slow (error budget
       of the tempco bench, 30 samples, extracted core), and the mirrors
       bench's pair intercept from 0.402 to 0.152 mV (pg_mirrors
       schematic). The stack at slow, 1.62 V and -40 C still holds the
       test pin at 1.0 V (testpin 0.045 % at slow, sign-off run of
       ``.ci/run`` at e3e85bb).
     - mirrors bench, row pair_dveb_sigma (30 samples at slow); tempco rows
       temp_error_samples and temp_error_sigma; testpin and line at every
       corner
   * - C3
     - OTA-P's offset and the pair's intercept explain only part of the
       spread; the rest follows each sample's ratio, which points at the
       output copies.
     - serious
     - Taken apart term by term on the tempco bench's own currents and
       voltages (``model/error_budget.py``): on the landed circuit, after
       OTA-P's offset and the delta VEB intercept, 0.32 C (seeds 1 to 30)
       and 0.49 C (seed 2) remain, almost all the IPTAT copy and the VEB/R
       copy. The copies shrank with the mirrors (C2), and OTA-P's pair
       doubled in area with twice its tail current. At slow and 1.62 V the
       sigma fell from 0.544 to 0.340 C (seeds 1 to 30) and from 0.705 to
       0.392 C (seed 2), on the tempco bench with the core extracted. One sample of 30 still read beyond 2 C at tt and
       at slow. With Q1 on two units and OTA-P's degenerated load (D2) the
       sigma at slow is 0.188 to 0.249 C on five draws and every sample
       lies within 1.833 C.
     - design notes' budget table (``make budget``); rows temp_error_sigma
       and temp_error_samples at tt and slow; the five draws of
       ``make draws``, outside CI
   * - C4
     - A constant current ratio of the PTAT pair drawn per sample adds a
       delta VEB proportional to T, a gain that the two-point fit removes,
       so the yield would carry no pair error.
     - serious
     - The model carries the pair as an added delta VEB v_12(T). The
       mirrors bench gives v_12, a, m_p and m_v over temperature for 30
       samples at slow and the ota bench both offsets, and the yield draws
       each block's quadratics from their mean deviation and covariance.
       On the final circuit the model's sigma at slow and 1.62 V is
       0.314 C against the transistors' 0.340 C (0.179 against 0.181 C
       with the fixed curvature term), and 99.4 % of 500 samples lie
       within 2 C (design notes, yield record).
     - mirrors bench, row pair_dveb_sigma; ``make yield`` against
       ``make tempco-mismatch`` (outside CI)
   * - C5
     - In chopped mode, averaging vos_p and the pair over the two states
       cancels them by construction, so a chopped model would report a
       yield that is perfect by construction.
     - medium
     - Chopped mode is its own parameter set of the same model. vos_p and
       v_12 come from a 30-sample chopped run of the whole loop (the
       averages over whole periods of V(B) - V(A) and V(A) - V(EB), less
       the nominal run's), and a and m_p are taken against the mean of
       Mp1 and Mp2, which R1 carries over a period. ``make yield`` gives
       both modes and both readouts at 1.62 and 1.98 V and judges each
       against the 30-sample transistor tempco at slow, static and chopped,
       with the rule of L2 (figures in the design notes, yield record).
     - ``make yield`` against ``make tempco-mismatch`` in both modes
       (outside CI); row model_ratio_chop at tt; pytest cases of a chopped
       run with no spread and of a missing chopped run
   * - D1
     - tempco.sp and mirrors.sp read the mirror devices by name, and Magic
       renames the fingers of a drawn cell, so once pg_mirrors is drawn
       every row on those benches would end in an ngspice error. IREFO
       carries Mpa and Mvo together, so a and the VEB/R copy cannot be told
       apart at the port.
     - serious
     - No deck that signoff runs reads a device. The mirrors bench reads
       its drain ammeters, and a second operating point of the same
       instance with GV above VDD (Mv and Mvo off) gives Mpa alone. On the
       CI draw every sigma it prints equals the device reads' to its
       printed digits at slow, tt and fast. On seeds 2 to 5 at slow the old
       bench and the new one, run on the same circuit, differ by at most
       3.4e-5 of pair_dveb_sigma, 3e-6 in any sample's a, m_p or m_v and
       6e-5 mV in its v_12 intercept. The tempco bench dropped the
       mirror currents, and its figures at tt are unchanged. The error
       budget, tempco-mismatch and yield runs use ``model/budget.toml``,
       in which pg_mirrors stays a schematic.
     - mirrors and tempco benches at every corner; ``tests/test_budget_config.py``
       (no sign-off deck reads a device, the budget's configuration in step);
       the extracted cell comes with the drawing of pg_mirrors
   * - D2
     - Mismatch is drawn in the flattened netlist's order, so every drawn
       cell is a new draw. temp_error_sigma read 0.340 against 0.35 C on
       the CI draw and failed on the second.
     - serious
     - Every sampled row was run on the CI draw and on seeds 2 to 5 before
       and after the margin work (Q1 on two units and Q2 on sixteen,
       OTA-P with two pair cells and a degenerated load). See the design
       notes, section Margin over five draws.
     - ``make draws`` (``doc/draws_before_margin.rst`` and
       ``doc/draws.rst``); the sampled rows on the final netlist once the
       leaves are drawn
   * - D3
     - Extraction is capacitance only and mismatch is by area, so comparing
       extracted with schematic spreads tests nothing, and two
       independent sigmas would often differ by chance.
     - medium
     - Not built yet. The comparison is not planned. The placement test
       (each device's centroid at the array's centre within one pitch,
       every device in every row) and the check that every finger is
       extracted as its own device come with the drawing of pg_mirrors.
     - none yet
   * - D4
     - Drawing pg_mirrors roughly doubles the whole circuit's device count,
       which with the chopped rows would put CI near 35 to 40 minutes.
     - medium
     - CI's time is reported by each run of ``.ci/run``. The extracted
       tempco run is timed before pg_mirrors gets its layout key.
     - ``.ci/run`` time: 1,057 s on 8 cores on a fresh clone of commit
       0e7d13f with an empty HOME
   * - D5
     - pg_mirrors' op-amp bias resistor (w = 0.5) and the op-amp cores'
       nulling resistors (w = 1) have widths that the kit's generator does
       not draw, and the fixed-width models spread more.
     - medium
     - The bias resistor is now 0.35/308.3 and OTA-V's nulling resistor
       0.69/137.63, each within 0.02 % of its former resistance at tt.
       OTA-P's core has its own nulling resistor, 0.69/260. The loop bench
       (``signoff sim signoff/polar_gauge.toml loop``, extracted core) read pm_ptat 56.5 to 66.7 deg and pm_veb 68.9 to 87.7 deg at the
       five corners with the new widths alone (OTA-P unchanged), within
       0.3 deg of before.
     - rows pm_ptat and pm_veb at every corner; LVS of each cell when drawn
   * - P1
     - After a 1 ms supply fall, OTA-V's Miller capacitor stays charged at
       -40 C, and the reference is 59 % off 20 us after a 10 us ramp.
     - high
     - CLEAR from pg_por empties it until the trip.
     - rows powercycle_settle and powercycle_path, ``make powercycle``
