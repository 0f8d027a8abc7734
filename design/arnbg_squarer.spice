* arnbg_squarer: MOS translinear current squarer
.subckt arnbg_squarer vdd vss ib iin i2b isq

* The four loop devices are w=3u l=24u with their bodies on their own sources,
* so they share one threshold. At IB = 0.79 uA this keeps Pb in moderate
* inversion even at Iin = 3.2IB, where I2 falls to 0.04IB. A shorter device
* (3u by 20u) gives n2 more headroom but took the law error at ff and 105 C
* from 1.0 % to 1.4 % of 2IB.

* ib termination and loop bias IB, 3 of 4 units. n2 hangs two PMOS drops
* below vdd and falls to 0.16 V at ss, rppd bcs, 105 C, 3.0 V, so the sinks
* are wide for weak inversion (0.15 V to saturate there) and long to hold
* their ratio while n2 swings up to 1.18 V at 3.6 V. xnbias keeps only 7 mV
* of saturation margin at that one point, which sets PSRR there (45.8 dB).
xnib_1 ib ib vss vss sg13_hv_nmos w=40u l=30u
xnib_2 ib ib vss vss sg13_hv_nmos w=40u l=30u
xnib_3 ib ib vss vss sg13_hv_nmos w=40u l=30u
xnib_4 ib ib vss vss sg13_hv_nmos w=40u l=30u
xnbias_1 n2 ib vss vss sg13_hv_nmos w=40u l=30u
xnbias_2 n2 ib vss vss sg13_hv_nmos w=40u l=30u
xnbias_3 n2 ib vss vss sg13_hv_nmos w=40u l=30u

* reference side, Pc and Pd at IB
xpc n1 n1 vdd vdd sg13_hv_pmos w=3u l=24u
xpd n2 n2 n1 n1 sg13_hv_pmos w=3u l=24u

* input side, Pa at I1 and Pb at I2 = I1 - Iin
xpa iin iin vdd vdd sg13_hv_pmos w=3u l=24u
xpb isq n2 iin iin sg13_hv_pmos w=3u l=24u

* Copy of I1 into the output. The cascode is wide, so it runs near threshold
* and its gate can share n2. Its margin is thin at ss, 105 C and 3.0 V
* (35 mV), where n2 is lowest.
xpcopy ncopy iin vdd vdd sg13_hv_pmos w=3u l=24u
xpcas isq n2 ncopy ncopy sg13_hv_pmos w=20u l=2u

* i2b termination and 2IB sink, 3 of 4 units. The sink's drain (isq, 0.55 V
* to 0.73 V) sits below its diode (0.68 V to 0.90 V); at l=60u the law error
* moved by less than 0.01 %, so the length stays at 40u. The sink units are
* 0.19 % wider than the diode's, which centres the law error over Iin from
* 1.2IB to 3.2IB: the loop itself bows up by 0.8 % of 2IB across that range.
xni2b_1 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xni2b_2 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xni2b_3 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xni2b_4 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xnsink_1 isq i2b vss vss sg13_hv_nmos w=8.015u l=40u
xnsink_2 isq i2b vss vss sg13_hv_nmos w=8.015u l=40u
xnsink_3 isq i2b vss vss sg13_hv_nmos w=8.015u l=40u

.ends arnbg_squarer
