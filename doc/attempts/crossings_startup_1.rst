crossings:startup, attempt 1: injection ended at a replica of o1's level
=========================================================================

The start-up's injection into o1 ran until the release, so o1 rose past its
operating point while the second stage still waited for its cascode bias
("Start-up overshoot" in the design failures). The row to hold: settling
within 20 us after a 10 us ramp at every crossing point, with VREF at most
0.66 V.

Change, on a copy of arnbg_startup: the four injection copies became the tail
of a PMOS pair (20u by 2u, wells on vdd) that steers them into o1 below a
replica level vr and into vss above it; vr is an NMOS diode of width W by
40u carrying two bootstrap currents; a 2u by 10u NMOS from gs pulls the
mirror's cascode bias vc while the start-up runs.

Runs: ``signoff sim tools/crossings.toml startup`` over all 40 pairings,
-40 and 105 C, 3.0 and 3.6 V (160 points), drawn cells extracted, once for
each W.

Result:

- W = 12u: settling 16.32 us at worst, but VREF peaks at 0.693 V
  (x_fs_rb_nw_cb, 105 C, 3.6 V), 13 points above 0.66 V.
- W = 24u: VREF at most 0.645 V, settling 21.46 us at x_sf_rw_nb_cw, 105 C,
  3.0 V, 4 points over 20 us. Missed.
- W = 36u: VREF at most 0.621 V, settling 24.59 us, 20 points over 20 us.

The slowest points have cap wcs and the highest peaks cap bcs: the output
filter with R3 sets both, and a replica level that ends the injection early
enough for the one is too late for the other.
