psrr_min over the crossings, attempt 3: 15 pF output filter, the kept design
============================================================================

Change against attempt 2: 15 pF, three MIM units, with the rest of the kept
design (the amplifier's hold, Q3's cascode, the squarer follower's drain
diodes).

Runs: ``signoff sim tools/crossings.toml psrr`` at all 40 crossing corners,
-40 and 105 C, 3.0 and 3.6 V, codes 0, 32 and 63, with the drawn cells
extracted, as ``make crossings`` runs it.

Result: the least PSRR was 39.02 dB at x_ff_rw_nw_cb, -40 C, 3.0 V, code 63,
and under 40 dB at 38 of the 480 points, all at -40 C and code 63. The
locked corners give 40.08 dB at worst on the schematic. Missed at the
crossings.

Why it stays open: no filter size holds both this row and the startup row,
and the ripple itself, which the review traced to the squarer through k Isq,
was not removed at its source.
