crossings:startup, attempt 3: the pair's wells on st, holds from mid
=====================================================================

Change, from attempt 2: the steering pair's wells on its own tail node st,
so its gates face st rather than vdd; the holds on vr and st taken from the
bootstrap's midpoint mid (0.3u by 100u and 0.3u by 200u PMOS) instead of
from vg. With the wells on st, the replica was swept again: 22u by 40u gave
20.98 us and a peak of 0.648 V over the 160 crossing points, and 20u by 40u
is the kept design.

Runs: ``signoff sim tools/crossings.toml startup`` over all 40 pairings,
-40 and 105 C, 3.0 and 3.6 V, drawn cells extracted, for each replica;
``signoff sim signoff/arnbg.toml psrr`` at fast_hot and fast_hot_crossed,
-40 C, 3.0 V, codes 0 and 63, with the 22u replica (the replica's size
changes only the released vr, by a few millivolts).

Result, kept design: settling 20.26 us at x_sf_rw_nb_cw and 20.20 us at
x_sf_rw_nw_cw, 105 C, 3.0 V, 2 of 160 points over 20 us; VREF at most
0.655 V (x_fs_rb_nw_cb, 105 C, 3.6 V); the least PSRR at those four points
at least 42.7 dB at code 0 and 40.4 dB at code 63. Missed.

At x_sf_rw_nb_cw the core is running about 1.5 us after the ramp, and VREF
then rises with R3 and the output filter, 4.4 us at rppd wcs, cap wcs and
105 C, so 1 % takes about 20 us from there without a current overshoot; at
x_fs_rb_nw_cb, with cap bcs, the same overshoot that would shorten it puts
VREF above 0.66 V. The 18 pF filter, which the least PSRR needs, is what
sets the row; the supply-rejection repairs of the next issue are meant to
let it shrink.
