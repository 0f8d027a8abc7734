* arnbg: curvature-corrected 0.600 V reference, top level
.subckt arnbg vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5

* Banba core
xq a b2 vss arnbg_qarray
xr a b b2 s0 s1 s2 l3 l4 l5 vref vss arnbg_rnet
xsw vdd vss trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5 arnbg_trimsw

* loop
xm vdd vss vg a b vref ib i2b tail sense vcn vc arnbg_mirror
xa vdd vss a b vg tail vcn o1 arnbg_amp
xs vdd vss vg sense b o1 ib vc arnbg_startup

* curvature term
xsq vdd vss ib iin i2b isq arnbg_squarer
xc vdd vss vg a iin isq vref arnbg_curv

* Output filter, 18 pF in three units (5625 um2 per MIM device at most). Above
* the loop's crossover the mirror and k Isq carry supply ripple straight into
* R3; the least PSRR needs 18 pF (40.4 dB, fast_hot, -40 C, 3.3 V, code 63),
* and the start-up's settling through R3 and the filter takes 18.6 us at
* slow_cold_crossed, 105 C, 3.0 V (sign-off run). The history is in "Start-up
* lengthened by the output filter" in the design failures.
xcf_1 vref vss cap_cmim w=63u l=63u
xcf_2 vref vss cap_cmim w=63u l=63u
xcf_3 vref vss cap_cmim w=63u l=63u
.ends arnbg
