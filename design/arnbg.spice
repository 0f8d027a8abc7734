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
* R3, and with the 2 pF load alone PSRR fell to 29.7 dB near 500 kHz (tt,
* rppd wcs, npn wcs, -40 C, 3.0 V, code 63). The output needs 4.6 time
* constants of R3 and the filter to settle to 1 %, so the start-up sets the
* size: at 20 pF it took 21.5 us at slow_cold_crossed, 105 C, 3.0 V, and at
* 18 pF 18.7 us, with a least PSRR of 40.1 dB (fast_hot, -40 C, 3.0 V,
* code 63). At 15 pF the least PSRR was 39.0 dB with the drawn squarer.
xcf_1 vref vss cap_cmim w=63u l=63u
xcf_2 vref vss cap_cmim w=63u l=63u
xcf_3 vref vss cap_cmim w=63u l=63u
.ends arnbg
