* arnbg_amp: two-stage error amplifier, PMOS input pair
.subckt arnbg_amp vdd vss inp inn vg tail vcn o1

* input pair, 200 um2 each for offset, bodies on the tail
xpinp d1 inp tail tail sg13_hv_pmos w=20u l=10u
xpinn o1 inn tail tail sg13_hv_pmos w=20u l=10u

* NMOS mirror load, output on the inn side
xnl1 d1 d1 vss vss sg13_hv_nmos w=2u l=10u
xnl2 o1 d1 vss vss sg13_hv_nmos w=2u l=10u

* Second stage sinks the mirror master on vg. Twice the load device at twice
* its current, so o1 rests at the load's VGS and the systematic offset is small.
xn2_1 y o1 vss vss sg13_hv_nmos w=2u l=10u
xn2_2 y o1 vss vss sg13_hv_nmos w=2u l=10u

* Cascode referred to vss, so vg swings on the drain without touching y
xnc vg vcn y vss sg13_hv_nmos w=4u l=1u

* Dominant pole at o1, to vss. The second stage drives the master's 1/gm and
* has a gain near one, so a Miller capacitor would add no pole splitting. Tied
* to vg it would couple supply ripple into o1, and tied to y it feeds o1
* forward into vg and cost 100 degrees of phase.
xcc o1 vss cap_cmim w=66u l=66u

* wire loads
xwo1 o1 vss cparasitic c=10f
xwy y vss cparasitic c=10f
.ends arnbg_amp
