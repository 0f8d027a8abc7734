tc_mismatch, attempt 2: bodies on the tail, wide loads
======================================================

Sizing, against attempt 1:

- pair bodies on the tail;
- loads and second stage 16u by 40u, so the pair stays in saturation with
  its bodies on the tail (0.11 V at sf, rppd wcs, 105 C);
- every mirror output 6u by 30u;
- four injection copies into o1 in the start-up.

Runs: tools/op_box.py over the box; signoff sim of the psrr bench at the five
corners, -40, 27 and 105 C, 3.0 and 3.6 V; of the loop bench at the five
corners; of the startup bench at fast_hot and slow_cold_crossed, -40 and
105 C, 3.0 V.

Result: psrr_10k 45.8 dB at worst, met; but loop phase margin 31.5 degrees
and gain margin 6.4 dB at fast_hot, -40 C, and the start-up rang and settled
in 21.9 to 27.0 us. The trim bench over mismatch was not run on this sizing.
Rejected for the specification's loop and start-up rows.

Cause: the gate load of the 16u by 40u loads on d1 and of the larger mirror
on vg lowered the non-dominant poles; with a larger compensation capacitor
the loop, and with it the start-up's last 1 %, slows down.
