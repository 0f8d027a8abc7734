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
.ends arnbg
