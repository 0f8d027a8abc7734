* arnbg_mirror: core current mirror, cascoded outputs on vg
.subckt arnbg_mirror vdd vss vg a b vref ib i2b tail sense vcn vc

* Unit device is w=2u l=10u at about 1 uA: 1.26 V source-gate drop, 0.57 V
* overdrive at tt. Cascodes are unit devices, bodies on their sources. Every
* output below the master is a unit scaled to 6u by 30u, so that all of them
* share one length and one source-drain voltage: with the ib, i2b and tail
* copies left at 2u by 10u, their shorter length gave 3 % more current than
* the core outputs, IB rose with it, and the squarer's xnbias lost its
* margin at ss, 105 C, 3.0 V.

* master, four units, drain sunk by the amplifier
xm0_1 vg vg vdd vdd sg13_hv_pmos w=2u l=10u
xm0_2 vg vg vdd vdd sg13_hv_pmos w=2u l=10u
xm0_3 vg vg vdd vdd sg13_hv_pmos w=2u l=10u
xm0_4 vg vg vdd vdd sg13_hv_pmos w=2u l=10u

* Outputs a, b and vref are 6u by 30u, same overdrive as a unit, nine times
* the area. A ratio error between b and a or between vref and the core
* is flat at VREF and the trim turns it into slope. b is the most sensitive,
* because its extra current runs through G2.

* node a, four units
xma_1 xa vg vdd vdd sg13_hv_pmos w=6u l=30u
xma_2 xa vg vdd vdd sg13_hv_pmos w=6u l=30u
xma_3 xa vg vdd vdd sg13_hv_pmos w=6u l=30u
xma_4 xa vg vdd vdd sg13_hv_pmos w=6u l=30u
xca_1 a vc xa xa sg13_hv_pmos w=2u l=10u
xca_2 a vc xa xa sg13_hv_pmos w=2u l=10u
xca_3 a vc xa xa sg13_hv_pmos w=2u l=10u
xca_4 a vc xa xa sg13_hv_pmos w=2u l=10u

* node b, four units
xmb_1 xb vg vdd vdd sg13_hv_pmos w=6u l=30u
xmb_2 xb vg vdd vdd sg13_hv_pmos w=6u l=30u
xmb_3 xb vg vdd vdd sg13_hv_pmos w=6u l=30u
xmb_4 xb vg vdd vdd sg13_hv_pmos w=6u l=30u
xcb_1 b vc xb xb sg13_hv_pmos w=2u l=10u
xcb_2 b vc xb xb sg13_hv_pmos w=2u l=10u
xcb_3 b vc xb xb sg13_hv_pmos w=2u l=10u
xcb_4 b vc xb xb sg13_hv_pmos w=2u l=10u

* output branch into R3, four units
xmv_1 xv vg vdd vdd sg13_hv_pmos w=6u l=30u
xmv_2 xv vg vdd vdd sg13_hv_pmos w=6u l=30u
xmv_3 xv vg vdd vdd sg13_hv_pmos w=6u l=30u
xmv_4 xv vg vdd vdd sg13_hv_pmos w=6u l=30u
xcv_1 vref vc xv xv sg13_hv_pmos w=2u l=10u
xcv_2 vref vc xv xv sg13_hv_pmos w=2u l=10u
xcv_3 vref vc xv xv sg13_hv_pmos w=2u l=10u
xcv_4 vref vc xv xv sg13_hv_pmos w=2u l=10u

* squarer bias IB, one output
xmi xi vg vdd vdd sg13_hv_pmos w=6u l=30u
xci ib vc xi xi sg13_hv_pmos w=2u l=10u

* squarer 2IB, two outputs
xm2_1 x2 vg vdd vdd sg13_hv_pmos w=6u l=30u
xm2_2 x2 vg vdd vdd sg13_hv_pmos w=6u l=30u
xc2_1 i2b vc x2 x2 sg13_hv_pmos w=2u l=10u
xc2_2 i2b vc x2 x2 sg13_hv_pmos w=2u l=10u

* Amplifier tail, two outputs. Not cascoded, because the tail sits near 1.6 V
* when cold and a cascode would leave no headroom at 3.0 V.
xmt_1 tail vg vdd vdd sg13_hv_pmos w=6u l=30u
xmt_2 tail vg vdd vdd sg13_hv_pmos w=6u l=30u

* start-up sense copy, one output
xms sense vg vdd vdd sg13_hv_pmos w=6u l=30u

* Cascode biases: one output copy into two stacked NMOS diodes gives vcn, about
* 2.1 V above vss, for the amplifier's cascode. The lower diode pulls one unit
* through two stacked PMOS diodes to set vc. The upper one, xpvc1, is five
* units wide, so the main devices keep 0.92 V source-drain at tt rather than
* a whole source-gate drop and vc sits high enough for xnvc. As units, xnvc
* had no margin at ss, 105 C, 3.0 V. Least margins over the five MOS corners
* with both passive sets, -40, 27 and 105 C, 3.0 and 3.6 V, codes 0, 32 and
* 63: mirror outputs 0.34 V, xnvc 0.30 V, xmbias 0.25 V. vc is a port because
* the start-up pulls it down while it runs, before the bias chain has current.
xmbias vcn vg vdd vdd sg13_hv_pmos w=6u l=30u
xnbias2 vcn vcn nbias vss sg13_hv_nmos w=2u l=10u
xnbias nbias nbias vss vss sg13_hv_nmos w=2u l=10u
xnvc vc nbias vss vss sg13_hv_nmos w=2u l=10u
xpvc1 vc1 vc1 vdd vdd sg13_hv_pmos w=10u l=10u
xpvc2 vc vc vc1 vc1 sg13_hv_pmos w=2u l=10u

* vg follows vdd above the loop bandwidth
xcvg vdd vg cap_cmim w=26u l=26u

* wire loads
xwvg vg vss cparasitic c=30f
xwvc vc vss cparasitic c=10f
xwvcn vcn vss cparasitic c=10f
.ends arnbg_mirror
