Analysis
--------

Rows that the specification binds at typical alone (``iptat_typ`` and
``iref_typ``) are judged at every crossing to show how far the outputs move.
Their misses here break no requirement.

``iptat_slope_corners`` misses where the passives go against the
transistors, at ss, -40 C with the resistors low and at ff with the
resistors high at 125 C (and just at ff, 1.98 V, -40 C with the resistors
low). The PTAT current is VT ln 8 / R1, so the slope is k ln 8 / (q R1(T))
to within the op-amp's offset and the pnp's delta-VEB error, together about
1 %. The res_high_po body spreads about 12 % between its low and high
corners and drifts +514 ppm/K, so R1 at -40 C with the resistors low is
0.85 of its value at 27 C, and at 125 C with the resistors high 1.16. The
nominal 8.33 nA/K then becomes about 10.2 and 6.9 nA/K, outside the 7 to
10 nA/K window on both sides. The typical current is fixed to 3 % at 27 C,
so the slope cannot be re-centred, and a second resistor type in R1 to
cancel the drift would break the cancellation of R1/R2 in the readout. No
circuit change reaches the window without trim. The two worst crossings
are kept as the sign-off corners ``slow_rclow`` and ``fast_rchigh``, where
CI prints the row, and it stands in the pending list with these figures.

The first run of this page, before the kick faded and before the timers
ended on a comparator, also found the core dead at ff, 1.98 V, -40 C with
the passives nominal or high, and a release-of-RST pulse of 1.97 us at ss,
-40 C with the passives low. Both are mended, and the cold fast start-up
is kept as the rows ``startup_dip_cold`` and ``start_cold`` at the corner
``fast_rchigh`` and -40 C.
