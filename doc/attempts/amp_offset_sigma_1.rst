amp_offset_sigma, attempt 1: large pair with bodies on vdd
==========================================================

Sizing: the amplifier and mirror of commit d71f40a, with every other cell as
in the kept design.

- amplifier pair 200u by 10u (10 fingers), bodies on vdd;
- loads 4u by 40u, second stage four 4u by 40u;
- compensation 125u by 125u;
- mirror outputs into a, b and vref 6u by 30u, master four units, other
  outputs 2u by 10u, xpvc1 10u by 10u.

Both cells have the ports that the top level and the amp_offset bench
instantiate now, so no connection was changed. The bench holds neither the
start-up nor the squarer, and it runs with the current ``[spice]`` options
(rshunt=1e12), which the first run of this sizing did not have.

Run::

    signoff sim signoff/arnbg.toml amp_offset --corner tt --samples 30 -j 2 --out build/work/offset_1

Result: all 30 samples ran (seeds 1 to 30), and in each the core was running
at 27, -40 and 105 C. Sigma is the one the row computes, and the means were
read from the 30 run logs.

================  ============  ============
Figure            Mean          Sigma
================  ============  ============
offset_27_mv      0.005 mV      0.262 mV
offset_m40_mv     0.002 mV      0.249 mV
offset_105_mv     0.008 mV      0.274 mV
drift_uv_per_c    0.04 uV/C     0.21 uV/C
================  ============  ============

amp_offset_sigma is missed at 0.262 mV against 0.18 mV, although the pair
has twice the gate area of the kept sizing.

What else this sizing broke, from "tc_mismatch, attempt 1: large pair with
bodies on vdd": psrr_10k fell to 32.6 to 35.0 dB at every corner,
startup_mismatch reached 23.1 us (tt, 105 C), startup took 21.9 us at
fast_hot, 105 C, 3.0 V, and the squarer's xnbias had -12 mV of saturation
margin at ss, rppd bcs, 105 C, 3.0 V. tc_mismatch was met there (23.8 ppm/C
over 28 of 30 samples). The sizing was rejected for those rows of the
specification.
