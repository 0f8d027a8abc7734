* arnbg_startup: current-mode start-up of the core
.subckt arnbg_startup vdd vss vg sense b o1 ib

* Bootstrap through 1.44 Mohm of rppd, the core's own resistor, so it moves
* with the core current over the rppd corners: 1.85 to 2.80 uA, 2.1 to 2.6
* times the sense copy. It keeps flowing once released, into xnrel.
xrst1 vdd mid vss rppd w=0.5u l=1400u
xrst2 mid gs vss rppd w=0.5u l=1400u
xnd gs gs vss vss sg13_hv_nmos w=2u l=10u

* pulls on vg and b
xnp_1 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnp_2 vg gs vss vss sg13_hv_nmos w=2u l=10u
xnb b gs vss vss sg13_hv_nmos w=2u l=10u

* Injection into o1, four copies of the current that xno_1,2 draw. The
* amplifier's second stage then carries the start, so o1 is already near its
* operating point when the pulls let go and the core does not park at part
* current. Four copies, not two, since the compensation capacitor on o1 grew
* with the amplifier's pair (see arnbg_amp). One more copy precharges the
* squarer's ib node, which otherwise charges 8,400 um2 of sink gate from one
* mirror output after the release. The cascode gate sits at mid, 1.5 to
* 1.8 V, which keeps xno's drain under 1.4 V and xnoc's gate within 1.7 V of
* po when po rises to 3.5 V.
xno_1 nc gs vss vss sg13_hv_nmos w=2u l=10u
xno_2 nc gs vss vss sg13_hv_nmos w=2u l=10u
xnoc po mid nc vss sg13_hv_nmos w=2u l=10u
xpo po po vdd vdd sg13_hv_pmos w=2u l=10u
xpo_1 o1 po vdd vdd sg13_hv_pmos w=2u l=10u
xpo_2 o1 po vdd vdd sg13_hv_pmos w=2u l=10u
xpo_3 o1 po vdd vdd sg13_hv_pmos w=2u l=10u
xpo_4 o1 po vdd vdd sg13_hv_pmos w=2u l=10u
xpib ib po vdd vdd sg13_hv_pmos w=2u l=10u

* Once released, xno is off and nothing else sets po, so it drifted by
* attoamperes (2.0 V to 2.4 V over 90 us at ss, -40 C, 3.0 V without rshunt)
* and the injection copies could turn on again. xpopu holds po at vdd. In
* saturation it passes about 10 nA, which the start-up's microamperes do not
* notice. nc then sits where the off cascode xnoc follows mid.
xpopu po mid vdd vdd sg13_hv_pmos w=0.3u l=50u

* Release: the sense unit mirrored six times into gs. The start-up lets go at
* 30 to 50 % of the core current, and settled xnrel can sink 2.3 times the
* bootstrap, so it sits in triode and holds gs at 43 to 76 mV. The pulls and
* the injection then leak 0.33 nA at most (fast_hot_crossed, 105 C, 3.6 V).
xnsn sense sense vss vss sg13_hv_nmos w=2u l=10u
xnrel_1 gs sense vss vss sg13_hv_nmos w=2u l=10u
xnrel_2 gs sense vss vss sg13_hv_nmos w=2u l=10u
xnrel_3 gs sense vss vss sg13_hv_nmos w=2u l=10u
xnrel_4 gs sense vss vss sg13_hv_nmos w=2u l=10u
xnrel_5 gs sense vss vss sg13_hv_nmos w=2u l=10u
xnrel_6 gs sense vss vss sg13_hv_nmos w=2u l=10u

* wire loads
xwgs gs vss cparasitic c=5f
xwmid mid vss cparasitic c=5f
xwpo po vss cparasitic c=5f
.ends arnbg_startup
