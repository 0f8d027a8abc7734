vref_peak_dip, attempt 2: a weaker input short
==============================================

Change against attempt 1: the switch from a to b at 2u by 2u, so that it
leaves the amplifier a residual input and the operating point stays defined.

Runs: the dip bench (benches/dip.sp) on the trial netlist, schematic, at the
five locked corners, -40 and 105 C, 3.0 and 3.6 V. Wider switches were run
too: 5u by 1u and 10u by 1u at tt, slow_cold and slow_cold_crossed, -40 C,
3.0 V, and fast_hot_crossed, 105 C, 3.0 V; 2u by 1u and 3u by 1u, with a 1u
by 30u pull-up, at all 20 points.

Result: the 2u by 2u switch found the operating point at all 20 points, but
VREF still peaked at 0.675 V (fast_hot_crossed, 105 C, 3.0 and 3.6 V),
against 0.735 V without it. The 5u by 1u switch gave 0.629 V at
fast_hot_crossed, 105 C, and lost the operating point at slow_cold, -40 C;
the 10u by 1u switch gave 0.623 V there and lost it at all three -40 C
points. With the stronger pull-up, 2u by 1u and 3u by 1u lost it at 14 and
16 of 20 points. Missed.
