* arnbg_amp: two-stage error amplifier, PMOS input pair
.subckt arnbg_amp vdd vss inp inn vg tail vcn o1

* Input pair, 2000 um2 each: its offset reaches VREF about 5.5 times over as a
* flat error, which the trim turns into slope. Bodies on vdd, because the body
* effect lifts the tail and keeps the pair out of triode under the long loads
* below (0.41 V of margin at ss, 105 C, 3.0 V).
xpinp d1 inp tail vdd sg13_hv_pmos w=200u l=10u ng=10
xpinn o1 inn tail vdd sg13_hv_pmos w=200u l=10u ng=10

* NMOS mirror load, output on the inn side. Long, so a load's threshold
* mismatch moves little current: gm 4.3 uS against the pair's 19.7 uS at tt.
* Wider at this length puts the mirror pole on d1 inside the loop bandwidth.
xnl1 d1 d1 vss vss sg13_hv_nmos w=4u l=40u
xnl2 o1 d1 vss vss sg13_hv_nmos w=4u l=40u

* Second stage sinks the mirror master on vg. Four load devices at four times
* the load current, so o1 rests at the load's VGS and the systematic offset
* is small. The master has four units to match, which keeps the pole on vg
* above the loop bandwidth now that the mirror outputs are larger.
xn2_1 y o1 vss vss sg13_hv_nmos w=4u l=40u
xn2_2 y o1 vss vss sg13_hv_nmos w=4u l=40u
xn2_3 y o1 vss vss sg13_hv_nmos w=4u l=40u
xn2_4 y o1 vss vss sg13_hv_nmos w=4u l=40u

* Cascode referred to vss, so vg swings on the drain without touching y
xnc vg vcn y vss sg13_hv_nmos w=4u l=1u

* Dominant pole at o1, to vss. The second stage drives the master's 1/gm and
* has a gain near one, so a Miller capacitor would add no pole splitting. Tied
* to vg it would couple supply ripple into o1, and tied to y it feeds o1
* forward into vg and cost 100 degrees of phase. The large pair doubled the
* first stage's gm, hence the larger capacitor.
xcc o1 vss cap_cmim w=125u l=125u

* wire loads
xwo1 o1 vss cparasitic c=10f
xwy y vss cparasitic c=10f
.ends arnbg_amp
