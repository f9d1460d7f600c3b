polar-gauge datasheet
=====================

polar-gauge is a temperature-sensing current generator for the SKY130
process. It delivers a PTAT current of 2.5 uA and a reference current of
5 uA at 27 C into the inputs of a sensor ADC, which reads die temperature
from their ratio. The IP runs from 1.62 to 1.98 V over -40 to 125 C and
draws 65 uW at 1.8 V. A power-on-reset pulse kicks the core out of its
zero-current state, and no start-up branch carries current once the pulse
has ended. A test mode, loaded through a keyed serial word from the
production tester, routes either output to one test pin or holds the core
off and releases it with the reference routed out.

Block diagram
-------------

::

   VDD ─┬── pg_mirrors: cascoded pfet_01v8_lvt mirrors on gate lines GP and GV ─────────┐
        │    Mp1      Mp2      Mp3      Mpo          Mpa (21/20)     Mv      Mvo       │
        │     │A       │B       │C       │IPO         └──── IREFO ────│D──────┘        │
        │     │        R1       │        │                            │                │
        │    Q1 2x    Q2 16x   Q3 1x   pg_testmux: IPO to IPTAT or TEST,                 │
        │    pg_pnp_array              IREFO to IREF or TEST        R2 to VSS (pg_res)   │
        │    pg_ota_ptat: in+ B, in- A, out GP      pg_ota_veb: in+ D, in- C, out GV     │
        │    pg_chop: CHOP high crosses A and B at pg_ota_ptat and Mp1, Mp2              │
   VDDS ┴── pg_por: trip at 1.40 V, kick on GP and GV, CLEAR, RST hold, PORN ───── VSSS ─┘

   TCK, TDI, TLD, TRST_N, PORN ── pg_test_ctrl ── TM_PTAT, TM_REF, RST

The PTAT loop holds node A at node B, so the current in R1 is
n VT ln 8 / R1. The VEB loop copies the emitter voltage of Q3 onto R2. The
reference output is 21/20 of the PTAT current plus VEB3 / R2. Both
resistors are strings of one res_high_po unit, so their drift cancels in
the ratio, and the temperature follows from

.. math::

   \frac{1}{T} = A \frac{I_{REF}}{I_{PTAT}} + B

with A and B set by a two-point fit at -40 and 125 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - core supply, 1.62 to 1.98 V
   * - VDDS, VSSS
     - supply
     - start-up path only, tied to VDD and VSS outside the IP
   * - IPTAT
     - output
     - PTAT current into the ADC input (10 kOhm to 0.6 V, 2 pF)
   * - IREF
     - output
     - reference current into the ADC input
   * - TEST
     - output
     - tester pin, 0.3 to 1.0 V
   * - TM_PTAT
     - input
     - 1 routes the PTAT current to TEST
   * - TM_REF
     - input
     - 1 routes the reference current to TEST
   * - RST
     - input
     - 1 holds the core off, and its falling edge fires the kick
   * - PORN
     - output
     - low until the power-up pulse has ended, resets pg_test_ctrl
   * - CHOP
     - input
     - chopper clock from the radio, VDD logic, 10 to 50 kHz; held low or
       high it leaves the core static

The test-mode controller pg_test_ctrl is a separate logic block with the
ports below. Its outputs drive TM_PTAT, TM_REF and RST, and PORN resets it.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - TCK
     - input
     - test clock, up to 10 MHz
   * - TDI
     - input
     - serial data, shifted in on the rising edge of TCK
   * - TLD
     - input
     - high at a rising edge of TCK loads the mode
   * - TRST_N
     - input
     - low resets the controller to normal mode
   * - PORN
     - input
     - low resets the controller to normal mode
   * - TM_PTAT, TM_REF, RST
     - output
     - flop outputs, see the mode table

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - unit
   * - supply VDD, VDDS
     - 1.62
     - 1.98
     - V
   * - junction temperature
     - -40
     - 125
     - C
   * - output pin voltage, IPTAT and IREF
     - 0.3
     - 1.0
     - V
   * - TEST pin voltage
     - 0.3
     - 1.0
     - V
   * - supply ramp from zero
     - 10 us
     - 1 ms
     -

The characteristics below hold with each output driving 10 kOhm into
0.6 V with 2 pF at the pin.

.. include:: characteristics.rst

Sources and runs
~~~~~~~~~~~~~~~~

Every figure in the tables above comes from one sign-off run,
``signoff run signoff/polar_gauge.toml`` made by ``.ci/run`` on a fresh
clone of commit dbdf2e9, and is written into the tables by
``doc/characteristics.py``. "Extracted core" means that pg_pnp_array, pg_ota_pair and pg_res are
simulated from their layouts, extracted with capacitance only, and every
other block from its schematic with junction areas and estimated wire
loads. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
resistors and capacitors high), fast (ff, 1.98 V, 125 C, low), slow_rclow
(ss, 1.62 V, -40 C, low) and fast_rchigh (ff, 1.98 V, 125 C, high). Where a
row names temperatures or supplies, each corner's process is run at them.
Mismatch uses 30 fixed-seed samples. Min and max are taken over every
corner, temperature, ramp and sample the row runs. Typ is the tt figure
where the row runs at tt.

The PTAT current over absolute temperature misses its 7 to 10 nA/K window
at the two corners that set the resistors against the transistors
(slow_rclow and fast_rchigh), because R1 sets it and the R1 unit moves by
-15.3 % at ss with the resistors low and +14.7 % at ff with them high, on
top of its +514 ppm/K drift. The ratio, which the ADC reads, does not
depend on it.

Temperature readout
-------------------

.. image:: output_currents.png

Both outputs and their ratio over temperature at the three locked corners
(tempco bench, extracted core, each corner's own supply). The reference
moves by less than 100 ppm/C untrimmed, and the PTAT current rises about
8.4 nA/K.

.. image:: temperature_error.png

The temperature read back through the reciprocal two-point fit, made and
checked at each supply. What remains is the curvature of VEB, which the
two-point fit cannot remove, and it peaks near 50 C.

An offset in the PTAT loop does not cancel in the fit. Every millivolt of
it moves the error by about 0.4 C, so mismatch spreads the error from part
to part. The distribution is in the section on the model.

Fixed curvature term
~~~~~~~~~~~~~~~~~~~~

The bow left by the two-point fit is the curvature of VEB. It depends on
the design and hardly on the die: at the five corners it peaks at -1.22 to
-1.32 C near 50 C, and the corners lie within 0.1 C of each other. The
readout therefore subtracts one fixed polynomial in the fitted temperature
t (in C) from every reading:

.. math::

   T = t - (t + 40)(t - 125)\left(c_0 + c_1 (t - 42.5) + \dots\right)

The term is zero at both fit points, so each die's own calibration stays
the two-point fit at -40 and 125 C. Its coefficients are the same for every
die, corner, supply and test mode. One coefficient is enough at present:

.. list-table::
   :header-rows: 1

   * - coefficient
     - value
   * - c0
     - 1.786650e-4 /C
   * - c1 and higher
     - 0

It comes from the tempco bench at tt, 1.8 V, without mismatch, core
extracted. ``make curvature`` runs that bench (``signoff sim
signoff/polar_gauge.toml tempco --corner tt --samples 0 --at vdd=1.8``),
fits the fewest coefficients that leave at most 0.1 C on it, and prints
them as ``measure/pgmeasure.py`` holds them. On that run the term took the
error from 1.233 C to 0.061 C. The coefficient was found before Q1 moved
to two units and the ptat loop's op-amp gained its degenerated load, and
has not been derived again. On the present circuit the corrected error
is 0.069 to 0.129 C over the corners and both supplies in static mode,
and 0.069 to 0.136 C in chopped mode.

The tempco bench prints the error after the term as temp_err_fixed_c,
beside the plain temp_err_c that the locked rows judge. Both are in the
tables of characteristics at every corner and both supplies, and the
project row temp_error_fixed holds the corrected error to 0.3 C.

Over mismatch the term leaves the spread as it is and removes the bow
under it. On the 30 samples of the sign-off run at slow and 1.62 V the
corrected error stays within 1 C on every sample (row
temp_error_fixed_samples). Four more draws of 30 samples (``make draws``,
``signoff sim --seed`` 2 to 5, extracted core, record in draws.rst) read
up to 0.730 C at slow in static mode and 0.403 C in chopped mode, so every
sample of the five draws lies within 1 C. The spread and its terms are in the
section on mismatch below.

Chopped mode
------------

With CHOP running, the core swaps the inputs of the PTAT loop's op-amp,
which of its load devices is the diode and which drives the second stage,
and which of the PTAT pair's devices feeds Q1 and which R1. Each swap
happens on both edges of CHOP. The op-amp's offset and the pair's mismatch
then enter the loop with one sign while CHOP is low and the other while it
is high, and their mean over a whole period cancels. The VEB loop is not
chopped, because an offset added to VEB is removed by the two-point fit.

Each output therefore carries a square ripple at the CHOP frequency, with
a short overshoot after every edge that settles well inside a half period. The
ADC must integrate each output over a whole number of CHOP periods,
starting and ending on the same CHOP edge. The readout's calibration and
the fixed curvature term are the same as in static mode.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - CHOP frequency
     - 10
     - 50
     - 50
     - kHz
   * - CHOP duty cycle
     - 45
     - 50
     - 55
     - %
   * - CHOP rise and fall time, 10 to 90 %
     -
     - 5
     - 50
     - ns
   * - gap between the internal phases, at half supply
     - 0.39
     - 0.50
     - 0.76
     - ns
   * - integration window of the ADC
     - 1
     -
     -
     - CHOP periods

The benches drive CHOP at 50 kHz from a source of 1 kOhm with 5 ns edges
and average each output over two whole periods. The internal phases'
gap comes from the chop bench at tt, slow and fast without mismatch, with
the phases saved. The duty cycle and the slowest edge are the design's
limits for the radio's clock and have not been simulated away from 50 %
and 5 ns. A duty cycle d leaves (2d - 1) of the offset in the mean, a
tenth of it at 45 or 55 %.

.. image:: chopped_ripple.png

Both outputs over two CHOP periods at the slow corner for three mismatch
samples of the sign-off run (chop bench, extracted core). Each output
steps between two levels that differ by the loop's offset over delta VEB,
and overshoots after every edge. The rows of the chopped mode, with their
corners and samples, are in the tables of characteristics.

Start-up
--------

pg_por watches VDDS. When it passes its trip level, a timer of RC ln 2
pulls both gate lines low, and the pull then fades over about 4 us, so the
loops take over without a large step. The same kick fires on each falling
edge of RST. After the pulse the sensing branch is off, and pg_por draws
at most a few nA. The pulse is held to 2.3 to 4.7 us. Over 30 samples at
each of the five corners, -40 and 125 C, it lay in 2.33 to 4.63 us (por
bench run with 30 samples outside the sign-off, pg_por schematic) before
CLEAR drove the Miller switch, whose load lengthens the pulse by about
0.02 us at tt. When
VDDS dips under about 1.0 to 1.15 V, pg_por re-arms from the supply level
it stored at its last pulse, and the next rise gives a whole pulse
(supply-dip record).

The veb loop's op-amp keeps charge on its 24 pF Miller capacitor when the
supply falls slowly, and at -40 C that charge stays while the supply is
off. pg_por therefore shorts the capacitor from the first supply until its
trip (CLEAR), so each power-up starts the loops as from zero, whatever the
supply did before. After falls of 1 us to 1 ms and off times of 20 us to
5 ms, both outputs settle within 0.017 % 20 us after either ramp at slow,
-40 and 125 C, without mismatch (crossings record, section Power-up after
a power-down). The rows powercycle_settle and powercycle_path hold the
history that was worst without the clear, a 1 ms fall and 20 us off, over
30 samples.

.. image:: startup_slow.png

Power-up from zero at the slow corner on the 10 us and 1 ms ramps, at -40
and 125 C (startup bench, extracted core, mismatch sample 1). The kick is
asserted from the first supply until the pulse ends, so on the 1 ms ramp it
starts the core at about 1.0 V, before the trip. Until about 1.25 V the
op-amps have no headroom to regulate, and the outputs run at what the
mirror devices carry with their gate lines near VSS. From there to the
trip, CLEAR keeps the veb op-amp's Miller capacitor shorted, so its output
stage runs as a diode, and at -40 C the reference stays below its final
value. At the trip the veb loop takes over and settles within about 15 us,
and the end of the pulse leaves a small step.

Peak currents during power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench prints the largest current into each ADC input
(iptat_peak_ua, iref_peak_ua) and the largest supply current drawn from the
source (supply_peak_ua) over the whole power-up, from zero to 120 us after
the ramp. The figures below are from the slow corner at 1.62 V and -40 C,
extracted core. The nominal column is made by ``signoff sim
signoff/polar_gauge.toml startup --corner slow --samples 0 --at temp=-40
--at ramp=10u,1m``, and the sample columns come from the same bench's 30
samples (fixed seeds 1 to 30) in the sign-off run of ``.ci/run`` on a
fresh clone of commit dbdf2e9.

.. list-table::
   :header-rows: 1

   * - figure
     - ramp
     - nominal
     - 30 samples, least
     - 30 samples, largest
   * - IPTAT peak
     - 10 us
     - 4.14 uA
     - 3.89 uA
     - 4.33 uA
   * - IPTAT peak
     - 1 ms
     - 3.94 uA
     - 3.05 uA
     - 4.80 uA
   * - IREF peak
     - 10 us
     - 8.97 uA
     - 7.91 uA
     - 9.84 uA
   * - IREF peak
     - 1 ms
     - 6.04 uA
     - 4.91 uA
     - 7.04 uA
   * - supply peak
     - 10 us
     - 157.5 uA
     - 152.8 uA
     - 170.5 uA
   * - supply peak
     - 1 ms
     - 85.5 uA
     - 76.7 uA
     - 97.2 uA

The final values are 1.78 uA (IPTAT) and 4.42 uA (IREF) at this corner
without mismatch, and 1.75 to 1.81 uA and 4.37 to 4.47 uA over the samples.
A second draw of 30 samples (the startup bench with ``--seed 2`` in the
mismatch-draw record, -40 C) reads IREF peaks of 8.21 to 9.70 uA (10 us)
and 5.34 to 7.20 uA (1 ms), IPTAT peaks up to 4.86 uA and supply peaks up
to 168.3 uA. The largest supply peaks are spikes of a few nanoseconds in
pg_por as its pulse ends. The design notes give the cause of the output
peaks.

Test mode
---------

pg_test_ctrl shifts TDI in on each rising edge of TCK while TLD is low. A
rising edge with TLD high loads the mode register when all of these hold:
eight bits have been shifted in since the last reset or load edge, the
first five of them are the key 10110, and the last three are a defined
mode. Any other load edge leaves the mode as it is. All zeros, all ones and
a stuck TDI therefore never load.

.. list-table::
   :header-rows: 1

   * - word (first bit left)
     - mode
     - TM_PTAT
     - TM_REF
     - RST
   * - 10110 000
     - normal
     - 0
     - 0
     - 0
   * - 10110 001
     - PTAT current to TEST
     - 1
     - 0
     - 0
   * - 10110 010
     - reference current to TEST
     - 0
     - 1
     - 0
   * - 10110 011
     - hold, reference routed
     - 0
     - 1
     - 1

TRST_N low or PORN low resets the mode register and the three outputs to
normal mode at once. The mode register is released on the second rising
edge of TCK after the reset goes away, while the shift register keeps
shifting, so a word shifted straight after a reset takes effect. The
tester must hold TCK still while it releases TRST_N.

Timing
~~~~~~

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - TCK period
     - at least 100 ns
   * - TDI and TLD change after the rising edge of TCK
     - 20 ns or later
   * - outputs required before the next rising edge of TCK
     - 20 ns
   * - word length
     - 8 shift edges and one load edge
   * - reference settled within 1 % after the load that lets RST fall
     - 20 us

The flow closes these constraints at ss, 100 C, 1.60 V and at ff, -40 C,
1.95 V with a 5 % derate, and the slacks are in the characteristics above.
In the co-simulated release at slow and -40 C the reference on TEST was
back within 1 % 0.7 us after RST fell.

The load that releases the hold goes to "reference current to TEST", so
RST falls while TM_REF stays high and the tester watches the start-up on
TEST. The falling edge of RST fires the same kick as the power-up, and
PORN stays high through it, so the controller keeps its mode.

Verilog-A model
---------------

``model/polar_gauge.va`` is a continuous-time Verilog-A model of the IP for
system simulation, compiled by OpenVAF (``make model``) into
``build/polar_gauge.osdi``. In ngspice it is loaded with ``pre_osdi`` and
placed as ``N1 iptat iref vss pgmodel`` with a ``.model pgmodel
polar_gauge`` card. It drives both output currents into its pins, with T
from the simulator's temperature and dT = T - 300.15 K::

    I_P   = (n_f VT ln 8 + v_12 + vos_p) / R1 R(T) = R(T0) (1 + tc1 dT + tc2 dT^2)
    VEB3  = VG0 - (VG0 - VEB0) T/T0 - (eta - 1) VT ln(T/T0)
    IPTAT = m_p I_P
    IREF  = a I_P + m_v (VEB3 + vos_v) / R2

n_f, v_12, vos_p, vos_v, a, m_p and m_v are quadratics in dT. The model bench
fits every parameter at each corner from block runs of the same netlists
(the drawn core extracted): the pnp array at its operating currents, the
resistors, each op-amp with its output held at its gate-line level, and
pg_mirrors with its nodes held at the settled voltages. The fitted
values at the three locked corners are below, written by the model bench
into ``model_params.json`` of each run.

.. include:: model_parameters.rst

The model's ratio IREF/IPTAT agrees with the whole circuit within the
model_ratio figure of the electrical characteristics at -40, -20, 0, 27,
50, 75, 100 and 125 C at each of the five corners. The model has no supply
input, so a fit holds at the supply it was made at.

Chopped mode is the same model with a second parameter set, fitted by the
model_chop bench with CHOP at 50 kHz: vos_p and the pair term v_12
come from the loop's averages over whole periods, and a and m_p are taken
against the mean of the PTAT pair, which R1 carries over a period. At tt
its ratio agrees with the chopped circuit within the model_ratio_chop
figure.

Yield over mismatch
~~~~~~~~~~~~~~~~~~~

.. image:: yield_histogram.png

The worst temperature error of 500 model samples at the slow corner, over
1.62 and 1.98 V, from ``make yield``, through the reciprocal fit and
through the same fit less the readout's fixed curvature term, in static
and in chopped mode. Each static sample draws the PTAT pair's delta VEB,
the mirror ratios and both op-amp offsets as functions of temperature from
30-sample block runs at slow. A chopped sample takes the ptat loop's
offset and delta VEB from a 30-sample chopped run of the whole loop,
averaged over whole periods. Every sample of both modes lies within 2 C.
With the fixed curvature term the largest is 0.715 C in static mode and
0.552 C in chopped mode. The draws and the full distribution are in the
yield record (yield.rst).

The model's sigma at 1.62 V lies within 0.05 C of the transistors' 30
mismatch samples at the same corner (tempco_mismatch.rst, ``make
tempco-mismatch``): 0.220 against 0.184 C static and 0.157 against
0.137 C chopped through the reciprocal fit, and 0.122 against 0.092 C
static and 0.088 against 0.081 C chopped with the fixed term.

Both records were made on the circuit of commit e993e1b, before the 1 pF
filter on the op-amp bias, and have not been run again. On the present
circuit the sign-off run reads 0.223 C (static) and 0.138 C (chopped)
sigma at slow and 1.62 V on the CI draw, and 0.193 to 0.274 C (static)
and 0.126 to 0.167 C (chopped) over five draws of 30 samples on the
circuit of commit 3a96cb1, before the Miller clear (mismatch-draw record
of that commit, ``make draws``, extracted core). The clear moved the CI
draw's sigmas by less than 0.001 C.

Layout
------

.. image:: core_layout.png

The drawn core, from ``layout/core.tcl``: pg_pnp_array is a 5 x 8 grid of
pnp_05v5_W3p40L3p40 with the two Q1 units at the centre, the sixteen Q2
units around them and Q3 and 21 dummies in the outer ring. pg_ota_pair is
one row of fingers in the order dummy, A, B, B, A, dummy, and the ptat
loop's op-amp places two of them in parallel. pg_res is one row of 60
segments of 1.41 x 22.3 um with R1's four segments spread evenly among
R2's 54 and a dummy at each end.
