crossings:startup, attempt 2: a softer pull on vc and held nodes
=================================================================

Change, from attempt 1: the replica 22u by 40u, the pull on vc halved (2u by
20u), and, for the released state, a sixth-unit copy of the mirror from vg
into vr and a 0.3u by 100u PMOS from vg into the pair's tail node st, so
that neither floats and no gate oxide sees more than 3.3 V.

Runs: ``signoff sim tools/crossings.toml startup`` over the 160 crossing
points before the two holds were added, and again after; then ``signoff run
signoff/arnbg.toml`` on the same design.

Result: settling 20.27 us at x_sf_rw_nb_cw, 105 C, 3.0 V before the holds
(2 points over 20 us, peak 0.655 V), and 19.998 us with them (peak 0.657 V),
met by 2 ns. The sign-off run then missed psrr_min: 39.78 dB at
fast_hot_crossed, code 0, -40 C, 3.0 V, against 40, because the pair's
40 um2 gate on o1 faced a well on vdd and the two copies from vg added gate
on vg; and the trim bench lost its operating point at slow_cold_crossed in
three runs. Rejected.
