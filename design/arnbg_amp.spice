* arnbg_amp: two-stage error amplifier, PMOS input pair
.subckt arnbg_amp vdd vss inp inn vg tail vcn o1

* Input pair, 1000 um2 each, weak inversion (gm 15.5 uS at 0.97 uA, tt): its
* offset reaches VREF about 5.5 times over as a flat error, which the trim
* turns into slope. Bodies on the tail. On vdd, the gate-to-well capacitance
* of so large a pair coupled the supply into a and b, whose impedances differ,
* and PSRR at 10 kHz fell to 33 dB. At 200u, with the same capacitor, the
* loop had 6 degrees less phase margin at fast_hot, -40 C. Least margin
* 0.10 V, at sf, rppd bcs, 105 C, 3.0 V, where VBE is lowest and the NMOS
* loads' VGS highest.
xpinp d1 inp tail tail sg13_hv_pmos w=100u l=10u ng=5
xpinn o1 inn tail tail sg13_hv_pmos w=100u l=10u ng=5

* NMOS mirror load, output on the inn side. Long, so a load's threshold
* mismatch moves little current: gm 6.7 uS against the pair's 15.5 uS at tt.
* Wide (W/L 0.3), so its VGS (0.84 V at tt) leaves the pair in saturation
* with its bodies on the tail; at 4u the pair was in triode at sf, 105 C.
* At 16u the gate load on d1 left the loop 31 degrees at fast_hot, -40 C.
xnl1 d1 d1 vss vss sg13_hv_nmos w=12u l=40u
xnl2 o1 d1 vss vss sg13_hv_nmos w=12u l=40u

* Second stage sinks the mirror master on vg. Four load devices at four times
* the load current, so o1 rests at the load's VGS and the systematic offset
* is small. The master has four units to match, which keeps the pole on vg
* above the loop bandwidth now that the mirror outputs are larger.
xn2_1 y o1 vss vss sg13_hv_nmos w=12u l=40u
xn2_2 y o1 vss vss sg13_hv_nmos w=12u l=40u
xn2_3 y o1 vss vss sg13_hv_nmos w=12u l=40u
xn2_4 y o1 vss vss sg13_hv_nmos w=12u l=40u

* Cascode referred to vss, so vg swings on the drain without touching y
xnc vg vcn y vss sg13_hv_nmos w=4u l=1u

* Dominant pole at o1, to vss. The second stage drives the master's 1/gm and
* has a gain near one, so a Miller capacitor would add no pole splitting. Tied
* to vg it would couple supply ripple into o1, and tied to y it feeds o1
* forward into vg and cost 100 degrees of phase. 29 pF as four units, because
* one MIM device may not exceed 5625 um2.
* Without xrz the loop had 43 degrees and 9.3 dB at code 0 (ff, rppd wcs, cap
* bcs, npn wcs, -40 C, 3.6 V), where low G2 raises the gain at node b. The
* 23 kohm zero (about 230 kHz) sits above the 80 kHz crossover: 20u gave 46.7
* degrees there, 90u 57.4 degrees and 13.2 dB, and 120u 60.9 degrees but
* 12.3 dB as the gain margin fell again.
xrz o1 oz vss rppd w=1u l=90u
xcc1 oz vss cap_cmim w=70u l=70u
xcc2 oz vss cap_cmim w=70u l=70u
xcc3 oz vss cap_cmim w=70u l=70u
xcc4 oz vss cap_cmim w=70u l=70u

* wire loads
xwo1 o1 vss cparasitic c=10f
xwy y vss cparasitic c=10f
.ends arnbg_amp
