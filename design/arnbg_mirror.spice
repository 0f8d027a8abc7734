* arnbg_mirror: core current mirror, cascoded outputs on vg
.subckt arnbg_mirror vdd vss vg a b vref ib i2b tail sense vcn

* Unit device is w=2u l=10u at about 1 uA: 1.26 V source-gate drop, 0.5 V
* overdrive for matching. Cascodes are unit devices too, bodies on their
* sources, so every main device sees the master's 1.26 V source-drain.

* master, two units, drain sunk by the amplifier
xm0_1 vg vg vdd vdd sg13_hv_pmos w=2u l=10u
xm0_2 vg vg vdd vdd sg13_hv_pmos w=2u l=10u

* node a, four units
xma_1 xa vg vdd vdd sg13_hv_pmos w=2u l=10u
xma_2 xa vg vdd vdd sg13_hv_pmos w=2u l=10u
xma_3 xa vg vdd vdd sg13_hv_pmos w=2u l=10u
xma_4 xa vg vdd vdd sg13_hv_pmos w=2u l=10u
xca_1 a vc xa xa sg13_hv_pmos w=2u l=10u
xca_2 a vc xa xa sg13_hv_pmos w=2u l=10u
xca_3 a vc xa xa sg13_hv_pmos w=2u l=10u
xca_4 a vc xa xa sg13_hv_pmos w=2u l=10u

* node b, four units
xmb_1 xb vg vdd vdd sg13_hv_pmos w=2u l=10u
xmb_2 xb vg vdd vdd sg13_hv_pmos w=2u l=10u
xmb_3 xb vg vdd vdd sg13_hv_pmos w=2u l=10u
xmb_4 xb vg vdd vdd sg13_hv_pmos w=2u l=10u
xcb_1 b vc xb xb sg13_hv_pmos w=2u l=10u
xcb_2 b vc xb xb sg13_hv_pmos w=2u l=10u
xcb_3 b vc xb xb sg13_hv_pmos w=2u l=10u
xcb_4 b vc xb xb sg13_hv_pmos w=2u l=10u

* output branch into R3, four units
xmv_1 xv vg vdd vdd sg13_hv_pmos w=2u l=10u
xmv_2 xv vg vdd vdd sg13_hv_pmos w=2u l=10u
xmv_3 xv vg vdd vdd sg13_hv_pmos w=2u l=10u
xmv_4 xv vg vdd vdd sg13_hv_pmos w=2u l=10u
xcv_1 vref vc xv xv sg13_hv_pmos w=2u l=10u
xcv_2 vref vc xv xv sg13_hv_pmos w=2u l=10u
xcv_3 vref vc xv xv sg13_hv_pmos w=2u l=10u
xcv_4 vref vc xv xv sg13_hv_pmos w=2u l=10u

* squarer bias IB, one unit
xmi xi vg vdd vdd sg13_hv_pmos w=2u l=10u
xci ib vc xi xi sg13_hv_pmos w=2u l=10u

* squarer 2IB, two units
xm2_1 x2 vg vdd vdd sg13_hv_pmos w=2u l=10u
xm2_2 x2 vg vdd vdd sg13_hv_pmos w=2u l=10u
xc2_1 i2b vc x2 x2 sg13_hv_pmos w=2u l=10u
xc2_2 i2b vc x2 x2 sg13_hv_pmos w=2u l=10u

* Amplifier tail, two units. Not cascoded, because the tail sits near 1.7 V
* when cold and a cascode would leave no headroom at 3.0 V.
xmt_1 tail vg vdd vdd sg13_hv_pmos w=2u l=10u
xmt_2 tail vg vdd vdd sg13_hv_pmos w=2u l=10u

* start-up sense copy, one unit
xms sense vg vdd vdd sg13_hv_pmos w=2u l=10u

* cascode biases: a unit copy into two stacked NMOS diodes gives vcn, about
* 1.9 V above vss, for the amplifier's cascode; the lower diode pulls one
* unit through two stacked PMOS diodes, so vc sits two source-gate drops
* below vdd
xmbias vcn vg vdd vdd sg13_hv_pmos w=2u l=10u
xnbias2 vcn vcn nbias vss sg13_hv_nmos w=2u l=10u
xnbias nbias nbias vss vss sg13_hv_nmos w=2u l=10u
xnvc vc nbias vss vss sg13_hv_nmos w=2u l=10u
xpvc1 vc1 vc1 vdd vdd sg13_hv_pmos w=2u l=10u
xpvc2 vc vc vc1 vc1 sg13_hv_pmos w=2u l=10u

* vg follows vdd above the loop bandwidth
xcvg vdd vg cap_cmim w=26u l=26u

* wire loads
xwvg vg vss cparasitic c=30f
xwvc vc vss cparasitic c=10f
xwvcn vcn vss cparasitic c=10f
.ends arnbg_mirror
