amp_offset_sigma, attempt 2: bodies on the tail, wide loads
===========================================================

Sizing: attempt 1's amplifier and mirror, changed by hand as the record
"tc_mismatch, attempt 2: bodies on the tail, wide loads" lists, with every
other cell as in the kept design.

- amplifier pair 200u by 10u (10 fingers), bodies on the tail;
- loads and second stage 16u by 40u;
- compensation 125u by 125u, since the record names no change to it (a
  capacitor does not enter the operating point that this bench reads);
- every mirror output 6u by 30u (xmi, xm2, xmt, xms and xmbias), which gives
  the devices of the kept mirror.

The four injection copies into o1 belong to the start-up, which the
amp_offset bench does not hold, so the start-up was not rebuilt. Both cells
have the ports that the top level and the bench instantiate now, so no
connection was changed.

Run::

    signoff sim signoff/arnbg.toml amp_offset --corner tt --samples 30 -j 2 --out build/work/offset_2

Result: all 30 samples ran (seeds 1 to 30), and in each the core was running
at 27, -40 and 105 C. Sigma is the one the row computes, and the means were
read from the 30 run logs.

================  ============  ============
Figure            Mean          Sigma
================  ============  ============
offset_27_mv      0.006 mV      0.231 mV
offset_m40_mv     -0.0002 mV    0.217 mV
offset_105_mv     0.012 mV      0.244 mV
drift_uv_per_c    0.08 uV/C     0.26 uV/C
================  ============  ============

amp_offset_sigma is missed at 0.231 mV against 0.18 mV. This is the lowest of
the three sizings. The pair kept attempt 1's geometry, and sample by sample
the offsets at 27 C of the two runs correlate at 0.996, so the drop from
0.262 mV is due to the sizing change rather than to a new draw.

What else this sizing broke, from "tc_mismatch, attempt 2: bodies on the
tail, wide loads": the loop had 31.5 degrees of phase margin and 6.4 dB of
gain margin at fast_hot, -40 C, and the start-up rang and settled in 21.9 to
27.0 us. The trim bench over mismatch was not run on this sizing. It was
rejected for the loop and start-up rows of the specification.
