tc_mismatch, attempt 4: the review's loop, squarer and switch repairs
=====================================================================

Design: attempt 3's sizing with the repairs of the review's first part: the
23 kohm zero in the compensation, the squarer's sinks hung from nd behind a
follower, the 10u by 10u k diodes, a 20 pF output filter, and trim switches
driven through dividers and a clamp. The start-up's po was still without
its pull-up.

Run::

    signoff sim signoff/arnbg.toml trim --corner tt -j 2

with mismatch, 30 samples (seeds 1 to 30), drawn cells extracted.

Result: tc over the 30 samples 1.09 to 32.32 ppm/C, sigma 7.81 ppm/C as the
run prints it, and tc_mismatch 34.09 ppm/C at 3 sigma. One sample is above
30 ppm/C. Missed.
