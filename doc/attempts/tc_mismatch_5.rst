tc_mismatch, attempt 5: the kept design after the review
========================================================

Design: attempt 4 with po held at vdd by xpopu, the 15 pF output filter, the
amplifier's hold, Q3's cascode at 8u by 10u with its lower bias, the squarer
follower's drain diodes, the bleeds on the bit 5 clamp, and rshunt at 1e13.

Run::

    signoff run signoff/arnbg.toml -j 5

Result: all 30 samples ran. tc 1.02 to 30.75 ppm/C, mean 8.96 ppm/C, sigma
8.31 ppm/C, and tc_mismatch 33.88 ppm/C at 3 sigma. One sample is above
30 ppm/C. Missed.

The spread comes from flat errors that the one-temperature trim turns into
slope: the amplifier's offset (0.23 mV sigma at its input, about 9 ppm/C for
each sigma), the mirror's ratios and the bipolars' IS spread through the
squarer. The review's own seeds gave the same picture (mean 11.9, sigma 8.6
ppm/C). The specification's second trim temperature, which measures the
slope itself, is where production TC is meant to close.
