vref_peak_dip, attempt 1: inputs shorted while the supply is low
================================================================

The overshoot after a dip comes from the amplifier winding up. While the
supply sits at 1.5 V the mirror outputs cannot carry the core current, b
stays below a, and o1 climbs by 8 mV/us (from 0.758 V to 0.842 V over the
10 us dip at fast_hot_crossed, 105 C, 3.0 V). On the return edge the second
stage sinks about three times the master current, and every mirror output
drives that into R3 and the output filter (20 pF in these runs).

Change, on a copy of the netlist: a supply detector in arnbg_startup (a PMOS
and an NMOS diode in series from vdd, 1u by 20u each, mirrored by a 1u by 20u
NMOS against a 1u by 60u PMOS copy of the mirror) and an NMOS switch, 10u by
0.5u, from a to b, on while the detector reads the supply low. A dc sweep of
vdd showed the detector tripping at 1.55 V to 1.99 V and the loop losing
a = b at 1.41 V to 1.68 V, at the five locked corners, -40 and 105 C.

Runs: the dip bench (benches/dip.sp) on the trial netlist, schematic, at the
five locked corners, -40 and 105 C, 3.0 and 3.6 V.

Result: where the operating point was found, VREF peaked at 0.618 V at most
(fast_hot_crossed, -40 C). The operating point failed (gmin and source
stepping) at tt, slow_cold and slow_cold_crossed, -40 C, 3.0 V. The pull-up
is a copy of the mirror, so with vg low it overpowers the detector and the
short holds the loop frozen at full supply: a second, latched state.
Rejected.
