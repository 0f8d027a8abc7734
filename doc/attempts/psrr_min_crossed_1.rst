psrr_min over the crossings, attempt 1: 10 pF output filter
===========================================================

Change: the k diodes and xnkout at 10u by 10u, so that the squarer's Pb stays
in saturation at code 63, and 10 pF from vref to vss in the top cell.

Runs: the psrr bench on a copy of the netlist at x_ff_rw_nw_cb and
x_tt_rw_nw_cw, -40 C, and x_ss_rb_nw_cw, 105 C, code 63, schematic.

Result: the least PSRR from 10 Hz to 10 MHz was 37.8 to 40.9 dB at those
three points. Missed.
