* arnbg_squarer: MOS translinear current squarer
.subckt arnbg_squarer vdd vss ib iin i2b isq

* The four loop devices are w=3u l=24u with their bodies on their own sources,
* so they share one threshold. At IB = 0.79 uA this keeps Pb in moderate
* inversion even at Iin = 3.2IB, where I2 falls to 0.04IB. A narrower device
* (2u by 24u) lowers the law error at ff but runs out of headroom on n2 at
* 3.0 V, slow and cold.

* ib termination and loop bias IB, 3 of 4 units. Wide and long, so the sink
* runs in weak inversion and holds its ratio with n2 anywhere from 0.2 V to
* 1 V. At l=80u the law error at ff and 105 C fell by 0.03 %, but the gate
* area slowed the start-up past 20 us.
xnib_1 ib ib vss vss sg13_hv_nmos w=16u l=40u
xnib_2 ib ib vss vss sg13_hv_nmos w=16u l=40u
xnib_3 ib ib vss vss sg13_hv_nmos w=16u l=40u
xnib_4 ib ib vss vss sg13_hv_nmos w=16u l=40u
xnbias_1 n2 ib vss vss sg13_hv_nmos w=16u l=40u
xnbias_2 n2 ib vss vss sg13_hv_nmos w=16u l=40u
xnbias_3 n2 ib vss vss sg13_hv_nmos w=16u l=40u

* reference side, Pc and Pd at IB
xpc n1 n1 vdd vdd sg13_hv_pmos w=3u l=24u
xpd n2 n2 n1 n1 sg13_hv_pmos w=3u l=24u

* input side, Pa at I1 and Pb at I2 = I1 - Iin
xpa iin iin vdd vdd sg13_hv_pmos w=3u l=24u
xpb isq n2 iin iin sg13_hv_pmos w=3u l=24u

* Copy of I1 into the output. The cascode is wide, so it runs near threshold
* and holds the copy's drain 1.9 V to 2.0 V below vdd, inside the 1.3 V to
* 2.1 V that Pa drops over a positive input.
xpcopy ncopy iin vdd vdd sg13_hv_pmos w=3u l=24u
xpcas isq n2 ncopy ncopy sg13_hv_pmos w=20u l=2u

* i2b termination and 2IB sink, 3 of 4 units. The output sits between 0.3 V
* and 0.8 V against the diode's 0.7 V, which leaves the sink about 0.5 % under
* its ratio at ff and 105 C.
xni2b_1 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xni2b_2 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xni2b_3 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xni2b_4 i2b i2b vss vss sg13_hv_nmos w=8u l=40u
xnsink_1 isq i2b vss vss sg13_hv_nmos w=8u l=40u
xnsink_2 isq i2b vss vss sg13_hv_nmos w=8u l=40u
xnsink_3 isq i2b vss vss sg13_hv_nmos w=8u l=40u

* wire loads
.ends arnbg_squarer
