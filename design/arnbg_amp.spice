* arnbg_amp: two-stage error amplifier, PMOS input pair
.subckt arnbg_amp vdd vss inp inn vg tail vcn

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

* Cascode referred to vss. The Miller capacitor goes to its source, not to vg,
* because vg follows vdd and would couple supply ripple into o1.
xnc vg vcn y vss sg13_hv_nmos w=4u l=1u
xcm o1 y cap_cmim w=36u l=36u

* wire loads
xwo1 o1 vss cparasitic c=10f
xwy y vss cparasitic c=10f
.ends arnbg_amp
