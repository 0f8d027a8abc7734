* arnbg_squarer: MOS translinear current squarer
.subckt arnbg_squarer vdd vss ib iin i2b isq

* The four loop devices are w=3u l=24u with their bodies on their own sources,
* so they share one threshold. At IB = 0.73 uA (tt) this keeps Pb in moderate
* inversion even at Iin = 3.2IB, where I2 falls to 0.04IB. A shorter device
* (3u by 20u) gives n2 more headroom but took the law error at ff and 105 C
* from 1.0 % to 1.4 % of 2IB.

* ib termination and loop bias IB, 3 of 4 units. The sinks are wide for weak
* inversion (0.15 V to saturate at 105 C) and long to hold their ratio. They
* sink from nd, which the follower keeps 0.34 V to 0.84 V above n2.
xnib_1 ib ib vss vss sg13_hv_nmos w=40u l=30u
xnib_2 ib ib vss vss sg13_hv_nmos w=40u l=30u
xnib_3 ib ib vss vss sg13_hv_nmos w=40u l=30u
xnib_4 ib ib vss vss sg13_hv_nmos w=40u l=30u
xnbias_1 nd ib vss vss sg13_hv_nmos w=40u l=30u
xnbias_2 nd ib vss vss sg13_hv_nmos w=40u l=30u
xnbias_3 nd ib vss vss sg13_hv_nmos w=40u l=30u

* n2 hangs two PMOS drops below vdd and falls to 0.16 V at ss, 105 C, 3.0 V.
* With xpd diode-connected the sinks sat on n2 with 7 mV of saturation
* margin there, and the supply reached IB through them (PSRR 45.8 dB at 10
* kHz, 37.7 dB at code 63). Now xnf drives n2 from xpd's drain, so the sinks
* keep 0.26 V of margin (ss, rppd bcs, 105 C, 3.0 V, code 63), and xpd stays
* 42 mV in saturation at sf, rppd wcs, -40 C, 3.6 V, code 0. xnfs biases the
* follower at a quarter unit, 59 nA at tt. Its current comes from vdd, not
* from xpd, so it needs no margin of its own: where n2 falls to 45 mV (ss,
* rppd bcs, 105 C, 3.0 V, code 63) it leaves saturation and the follower
* runs at 47 nA.
xnf nfd nd n2 vss sg13_hv_nmos w=40u l=2u
xnfs n2 ib vss vss sg13_hv_nmos w=10u l=30u

* The follower's drain hangs two PMOS diodes under vdd. On vdd, xnf saw
* 3.60 V from gate to drain at the end of a 3.6 V ramp, before nd rose
* (vgs_ramp bench), against the 3.3 V gate rating. Wide, so the follower
* keeps 1.1 V of margin at ff, rppd wcs, -40 C, 3.0 V, code 0.
xpfd_1 nfu nfu vdd vdd sg13_hv_pmos w=20u l=2u
xpfd_2 nfd nfd nfu nfu sg13_hv_pmos w=20u l=2u

* reference side, Pc and Pd at IB
xpc n1 n1 vdd vdd sg13_hv_pmos w=3u l=24u
xpd nd n2 n1 n1 sg13_hv_pmos w=3u l=24u

* input side, Pa at I1 and Pb at I2 = I1 - Iin
xpa iin iin vdd vdd sg13_hv_pmos w=3u l=24u
xpb isq n2 iin iin sg13_hv_pmos w=3u l=24u

* Copy of I1 into the output. The cascode is wide, so it runs near threshold
* and its gate can share n2. Its margin is thin at ss, 105 C and 3.0 V
* (35 mV), where n2 is lowest.
xpcopy ncopy iin vdd vdd sg13_hv_pmos w=3u l=24u
xpcas isq n2 ncopy ncopy sg13_hv_pmos w=20u l=2u

* i2b termination and 2IB sink, 3 of 4 units. The sink's drain (isq, 0.45 V
* to 0.60 V with the wide k diodes) sits below its diode; at l=60u the law
* error moved by less than 0.01 %, so the length stays at 40u. The sink units
* are 0.56 % wider than the diode's, which centres the law error over Iin
* from 1.2IB to 3.2IB (0.66 % at worst over the locked corners, -40 to
* 105 C, 3.0 and 3.6 V; 8.0u gave 1.17 % and 8.075u 1.05 %).
xni2b_1 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xni2b_2 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xni2b_3 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xni2b_4 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xnsink_1 isq i2b vss vss sg13_hv_nmos w=8.045u l=40u
xnsink_2 isq i2b vss vss sg13_hv_nmos w=8.045u l=40u
xnsink_3 isq i2b vss vss sg13_hv_nmos w=8.045u l=40u

.ends arnbg_squarer
