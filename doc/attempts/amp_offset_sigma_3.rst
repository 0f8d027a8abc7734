amp_offset_sigma, attempt 3: the kept sizing
============================================

Sizing: the amplifier and mirror as in the kept design (commit c75d16c).

- amplifier pair 100u by 10u (5 fingers), bodies on the tail;
- loads and second stage 12u by 40u;
- compensation 140u by 140u;
- mirror outputs 6u by 30u, master four units.

Run::

    signoff sim signoff/arnbg.toml amp_offset --corner tt --samples 30 -j 2 --out build/work/offset_3

Result: all 30 samples ran (seeds 1 to 30), and in each the core was running
at 27, -40 and 105 C. Sigma is the one the row computes, and the means were
read from the 30 run logs.

================  ============  ============
Figure            Mean          Sigma
================  ============  ============
offset_27_mv      0.042 mV      0.294 mV
offset_m40_mv     0.037 mV      0.282 mV
offset_105_mv     0.046 mV      0.304 mV
drift_uv_per_c    0.06 uV/C     0.25 uV/C
================  ============  ============

amp_offset_sigma is missed at 0.294 mV against 0.18 mV, the same figure as
the row gives in the signoff run. With the new pair geometry the draws
change (sample by sample the offsets at 27 C correlate with attempt 2's at
only 0.33), so the rise from 0.231 mV carries the spread of a sigma from 30
samples, about 13 %.

What else this sizing broke, from "tc_mismatch, attempt 3: the kept sizing":
no locked row, since every one was met at all five corners. tc_mismatch
itself is missed at 44.8 ppm/C at 3 sigma over 30 samples.

After the review's repairs (the compensation zero, the amplifier's hold, the
start-up's po pull-up), with the same pair, loads and compensation, and with
the amp_offset bench now holding the start-up:

Run::

    signoff sim signoff/arnbg.toml amp_offset -j 3

Result: all 30 samples ran, offset_27_mv sigma 0.234 mV. amp_offset_sigma is
still missed against 0.18 mV.
