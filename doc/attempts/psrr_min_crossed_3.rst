psrr_min over the crossings, attempt 3: 15 pF output filter
===========================================================

Change against attempt 2: 15 pF, three MIM units, with the rest of the kept
design (the amplifier's hold, Q3's cascode, the squarer follower's drain
diodes).

Runs: ``signoff sim tools/crossings.toml psrr`` at all 40 crossing corners,
-40 and 105 C, 3.0 and 3.6 V, codes 0, 32 and 63, with the drawn cells
extracted, as ``make crossings`` runs it.

Result: the least PSRR was 39.02 dB at x_ff_rw_nw_cb, -40 C, 3.0 V, code 63,
and under 40 dB at 38 of the 480 points, all at -40 C and code 63. The
locked corners gave 40.08 dB at worst on the schematic but 39.05 dB with the
drawn cells extracted. Missed.

A fourth size, 18 pF, met the row: 40.13 dB at the locked corners (psrr bench
at every locked corner, -40, 27 and 105 C, codes 0, 32 and 63) and 40.10 dB
at the crossings (``signoff sim tools/crossings.toml psrr`` at all 40
pairings, -40 C, 3.0 and 3.6 V, code 63, where every point under 40 dB had
been), with 18.7 us of start-up at slow_cold_crossed, 105 C, 3.0 V. It is
the kept design.

The ripple itself, which the review traced to the squarer through k Isq, was
not removed at its source, so the row has 0.1 dB of margin.
