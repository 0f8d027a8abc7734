* arnbg_startup: current-mode start-up of the core
.subckt arnbg_startup vdd vss vg sense b o1 ib vc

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

* Pull on the mirror's cascode bias, half a bootstrap through its two PMOS
* diodes, so the output cascodes conduct as soon as the master does. Without
* it vc waits near vdd for the bias chain's own current, which comes with the
* core, and the outputs start 1.5 us late at slow NMOS, 105 C, 3.0 V.
xnvcp vc gs vss vss sg13_hv_nmos w=2u l=20u

* Injection into o1, ended at o1's own level. Eight bootstrap currents (four
* copies of po) are the tail of a PMOS pair that steers them into o1 while o1
* is below vr and into vss above it, so o1 climbs fast and stops near its
* operating point even while the second stage still waits for vcn. One more
* copy precharges the squarer's ib node (8,400 um2 of sink gate). The
* cascode gate sits at mid, 1.5 to 1.8 V, which keeps xno's drain under
* 1.4 V and xnoc's gate within 1.7 V of po when po rises to 3.5 V.
xno_1 nc gs vss vss sg13_hv_nmos w=2u l=10u
xno_2 nc gs vss vss sg13_hv_nmos w=2u l=10u
xnoc po mid nc vss sg13_hv_nmos w=2u l=10u
xpo po po vdd vdd sg13_hv_pmos w=2u l=10u
xpo_1 st po vdd vdd sg13_hv_pmos w=2u l=10u
xpo_2 st po vdd vdd sg13_hv_pmos w=2u l=10u
xpo_3 st po vdd vdd sg13_hv_pmos w=2u l=10u
xpo_4 st po vdd vdd sg13_hv_pmos w=2u l=10u
xpib ib po vdd vdd sg13_hv_pmos w=2u l=10u

* Steering pair, wide and short for a narrow transition. Wells on st: on
* vdd, xpsa's 40 um2 of gate coupled the supply into o1, and the least PSRR
* at code 0 read 39.8 dB against 42.7 dB (fast_hot, -40 C, 3.0 V).
xpsa o1 o1 st st sg13_hv_pmos w=20u l=2u
xpsb vss vr st st sg13_hv_pmos w=20u l=2u

* Once released, the tail copies are off and st would float; xpstu passes 12
* to 42 nA, which xpsb takes, since vr sits below o1: at most 0.13 nA reaches
* o1, and st rests 8 to 434 mV above o1, so xpsa's drain junction stays off.
xpstu st mid vdd vdd sg13_hv_pmos w=0.3u l=200u

* o1's level: the second stage is 12u by 40u NMOS at one mirror unit, and vr
* is a 20u by 40u diode carrying two bootstrap currents, which ends the
* injection within the spread that the output filter holds ("Start-up
* overshoot" in the design failures). Once released, xpvr keeps vr at 0.38 to
* 0.67 V, so xpor's gate to drain stays at 3.19 V at most.
xpor vr po vdd vdd sg13_hv_pmos w=2u l=10u
xnr vr vr vss vss sg13_hv_nmos w=20u l=40u
xpvr vr mid vdd vdd sg13_hv_pmos w=0.3u l=100u

* Once released, xno is off and nothing else sets po, so xpopu holds po at
* vdd. In saturation it passes about 10 nA, which the start-up's microamperes
* do not notice. nc then sits where the off cascode xnoc follows mid.
xpopu po mid vdd vdd sg13_hv_pmos w=0.3u l=50u

* Release: the sense unit mirrored six times into gs. The start-up lets go at
* 30 to 50 % of the core current, and settled xnrel can sink 2.3 times the
* bootstrap, so it sits in triode and holds gs at 43 to 76 mV.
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
xwst st vss cparasitic c=5f
xwvr vr vss cparasitic c=5f
.ends arnbg_startup
