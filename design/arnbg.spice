* arnbg: curvature-corrected 0.600 V reference, top level
.subckt arnbg vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5

* Banba core
xq a b2 vss arnbg_qarray
xr a b b2 s0 s1 s2 l3 l4 l5 vref vss arnbg_rnet
xsw vdd vss trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5 arnbg_trimsw

* loop
xm vdd vss vg a b vref ib i2b tail sense vcn arnbg_mirror
xa vdd vss a b vg tail vcn o1 arnbg_amp
xs vdd vss vg sense b o1 ib arnbg_startup

* curvature term
xsq vdd vss ib iin i2b isq arnbg_squarer
xc vdd vss vg a iin isq vref arnbg_curv

* Output filter, 20 pF in four units (5625 um2 per MIM device at most). Above
* the loop's crossover the mirror and k Isq carry supply ripple straight into
* R3, and with the 2 pF load alone PSRR fell to 29.7 dB near 500 kHz (tt,
* rppd wcs, npn wcs, -40 C, 3.0 V, code 63). The pole with R3 sits near
* 50 kHz. It lengthens the start-up by the output's own time constant, 3 us.
xcf_1 vref vss cap_cmim w=58u l=58u
xcf_2 vref vss cap_cmim w=58u l=58u
xcf_3 vref vss cap_cmim w=58u l=58u
xcf_4 vref vss cap_cmim w=58u l=58u
.ends arnbg
