vref_peak_dip, attempt 3: o1 held at the load's level
=====================================================

o1 rests at the VGS of the amplifier's NMOS load, so d1, the load's diode,
gives its operating level at any corner. Change, on a copy of the netlist: a
supply detector in arnbg_amp (as in attempt 1) drives an NMOS switch, 40u by
1u, from o1 to d1, instead of the short from a to b.

Runs: the dip bench (benches/dip.sp) on the trial netlist, schematic, at the
five locked corners, -40 and 105 C, 3.0 V (4u by 1u also at 3.6 V).

Result: VREF peaked at 0.692 V at fast_hot_crossed, 105 C, 3.0 V, and at
0.697 V at slow_cold, 105 C, 3.0 V. At 1.5 V the switch's gate reaches only
1.29 V, about a threshold above d1, and d1 itself moves 50 mV with the tail
current, so o1 still rose to 0.825 V. The two switches together (a to b
10u by 0.5u, o1 to d1 10u by 1u) held VREF within its final value at the
points that solved, but lost the operating point at 10 of 20 points. A
vg-to-vdd capacitor of 2 pF and 6 pF, run at the same corner, gave 0.746 V and
0.740 V. Missed.

Without any hold and with the 15 pF output filter: 0.768 V at
fast_hot_crossed, 105 C, 3.0 V (signoff sim of the dip bench at the locked
corners, schematic). The attempts above ran with the 20 pF filter, where the
same point gave 0.735 V.

A fourth attempt compared two copies of the mirror, so that no core current
can keep the hold on, and met the row: 0.643 V at worst over the locked
corners ("Design failures", section "Amplifier hold for supply dips").
