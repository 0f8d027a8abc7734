tc_mismatch, attempt 3: the kept sizing
=======================================

Sizing, against attempt 2:

- pair 100u by 10u (5 fingers), bodies on the tail;
- loads and second stage 12u by 40u (pair margin 0.10 V at sf, rppd bcs,
  105 C, 3.0 V);
- compensation 140u by 140u;
- one more start-up copy that precharges the squarer's ib node.

Runs: signoff run signoff/arnbg.toml on that sizing, with rshunt=1e12, and
tools/op_box.py over the box.

Result: every locked row met at all five corners (loop 49.2 degrees and
10.9 dB at fast_hot, -40 C; start-up 14.8 us; psrr_10k 45.9 dB).
tc_mismatch 44.8 ppm/C at 3 sigma over 30 samples (mean 13.7, sigma 10.4),
missed. The amplifier's offset alone is 0.294 mV sigma (amp_offset bench,
30 samples), about 9 ppm/C of slope for each sigma after the trim.

A pull-up on the start-up's po node was tried on this sizing (1.44 Mohm
rppd): tc_mismatch 37.2 ppm/C over 30 samples, but the startup bench took
60 us at fast_hot, -40 and 105 C, 3.0 V, and gave no value at
slow_cold_crossed, so it was taken out.

Why the row is out of reach with this architecture: the flat errors that
the one-temperature trim turns into slope come from the amplifier's offset,
the mirror's ratios and the bipolars' IS spread through the squarer; the
first two shrink only with gate area on a, b, d1 and vg, which the loop's
phase margin and the start-up time (both rows of the specification) pay
for, and the third is set by the kit's 10 % IS sigma for each npn13G2
instance and the nine instances of Q1 and Q3.
