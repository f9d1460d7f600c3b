Analysis
--------

Rows that the specification binds at typical alone (``iptat_typ`` and
``iref_typ``) are judged at every crossing to show how far the outputs move.
Their misses here break no requirement.

``iptat_slope_corners`` misses where the passives go against the
transistors, at ss, -40 C with the resistors low and at ff, 125 C with the
resistors high (and just at ff, 1.98 V, -40 C with the resistors low). The
PTAT current is F VT ln 8 / R1, so the slope is F k ln 8 / (q R1(T)), where
F holds everything on the transistor side.

R1 is four units of 1.41 x 22.3 um. The extracted units are
``sky130_fd_pr__res_high_po_1p41``, which the kit's combined models (the
only models these runs include) map onto the continuous res_high_po model.
Its body has 325 Ohm/sq, 277 with the resistors low and 370 with them high,
with tc1 = +514 ppm/K and tc2 = +1.22 ppm/K² about 30 C. Its two heads have
345.8 Ohm/sq, move by 12.5 % and have no temperature coefficient. The poly
width also follows the transistor corner, 11 nm wider at ss and 11 nm
narrower at ff, which matters most in narrow units. The fixed-width model
files under ``libs.ref`` (var_mult x sqrt(2 r0_var² + (r1_var l)²)) are not
included by these runs.

``make slope-terms`` (``benches/devices/res_spread.py``, plain ngspice on
the combined models) gives the unit at each drawable width, each length
chosen for the same 5.41 kOhm at tt and 27 C. The shifts are at 27 C. The
spread is R at 125 C with the resistors high over R at -40 C with them low,
with the transistors at tt and at ss and ff as in the two crossings.

=====  =======  ===========  ===========  ==========  ==========
w, um  l, um    tt, low      tt, high     spread, tt  spread,
                                                      ss and ff
=====  =======  ===========  ===========  ==========  ==========
0.35   4.47     -14.47 %     +13.67 %     1.435       1.531
0.69   10.38    -14.60 %     +13.74 %     1.446       1.492
1.41   22.30    -14.68 %     +13.79 %     1.452       1.475
2.85   46.27    -14.72 %     +13.82 %     1.456       1.467
5.73   94.29    -14.74 %     +13.83 %     1.458       1.463
=====  =======  ===========  ===========  ==========  ==========

With the transistors at ss and the resistors low the 1.41 um unit moves by
-15.33 %, and at ff with them high by +14.68 %. The window allows
10/7 = 1.429, and the present unit gives 1.475. The sheet spread alone
would be 1.336, and the body's temperature coefficient multiplies it by
1.093 (1.0598 at 125 C over 0.9700 at -40 C). The poly width adds 1.6 %,
and the heads, which neither drift nor spread as far, take off 0.5 %. No
drawable width brings the ratio into the window. The widest unit comes
closest at 1.463, because the poly width counts least there, and the
narrowest is worst at 1.531.

F comes from the function bench, which prints the pnp pair's delta VEB
(``dveb_v``) and the voltage across R1 (``vr1_v``). On the extracted core
(``signoff sim signoff/polar_gauge.toml function --corner
slow_rclow,fast_rchigh,tt --samples 0``) F is 1.0131 at slow_rclow,
1.0141 at tt and 1.0164 at fast_rchigh. The delta VEB is larger than
VT ln 8 by 1.14 % and 1.51 % at the two crossings.
``benches/devices/pnp_delta_veb.py`` switches off one term of the kit's pnp
model at a time and splits it as follows. Each share is the excess with
the kit's model less the excess with that term off.

=============================  ==========  ===========
term of the pnp model          slow_rclow  fast_rchigh
=============================  ==========  ===========
reverse Early voltage, 4.3 V   0.61 %      0.92 %
high injection (ikf)           0.20 %      0.35 %
non-ideal base current (ise)   0.31 %      0.14 %
nf = 1.0009 and its tnf1/tnf2  0.04 %      0.12 %
rb and re                      0.06 %      0.03 %
=============================  ==========  ===========

OTA-P's offset adds 0.12 % and 0.14 % (V(B) - V(A) is 49 and 102 uV), and
the output mirror and path +0.06 % and -0.01 %. F rises by 0.32 % from the
cold crossing to the hot one, so the transistors narrow the spread a little
(10.18 over 6.925 is 1.470, against R1's 1.475). They do not add to the miss.

The step from the typical slope to slow_rclow was split on a scratch copy
of the configuration with six more corners (tt at -40 C with nominal and
with low resistors, ss at 1.62 V and -40 C, tt at 125 C with nominal and
with high resistors, ff at 1.98 V and 125 C), one function run each on the
extracted core with ``--samples 0``. tt at -40 C gives 8.623 nA/K, and tt
at -40 C with the resistors low 10.103. ss at -40 C with nominal resistors
gives 8.689, 0.77 % above tt, with F unchanged (1.0134 and 1.0135). That
last step is the ss poly width on R1, which is 0.78 % lower there, and not
a transistor effect. At the hot end tt at 125 C gives 7.942, with the
resistors high 6.978, and ff at 125 C with nominal resistors 7.882.

The typical current is held to 3 % at 27 C, and the two crossings already
sit almost symmetrically about the window (10.18 x 6.925 against 10 x 7).
Centred exactly they would miss by 1.45 % at both ends. A second resistor
type in R1 to cancel the drift would break the cancellation of R1/R2 in the
readout. No circuit change tried reaches the window without trim (three
attempts in the design notes, section Attempts on the PTAT slope at the
crossings). The two worst crossings are kept as the sign-off corners
``slow_rclow`` and ``fast_rchigh``, where CI prints the row, and it stands
in the pending list with these figures.

The first run of this page, before the kick faded and before the timers
ended on a comparator, also found the core dead at ff, 1.98 V, -40 C with
the passives nominal or high, and a release-of-RST pulse of 1.97 us at ss,
-40 C with the passives low. Both are mended, and the cold fast start-up
is kept as the rows ``startup_dip_cold`` and ``start_cold`` at the corner
``fast_rchigh`` and -40 C.
