arnbg amp_offset: error amplifier input offset in the core loop at -40, 27 and 105 C

* supply through the package
vsup sup 0 dc {vdd}
rsup sup sl 1
lsup sl vdd 10n
vgnd vss 0 0

* trim pins at code 32
rt0 trim0 vss 1k
rt1 trim1 vss 1k
rt2 trim2 vss 1k
rt3 trim3 vss 1k
rt4 trim4 vss 1k
rt5 trim5 sup 1k

* Amplifier, the mirror it drives, the core it senses and the start-up. The
* squarer is left out, so the mirror's ib and i2b outputs get loads of their
* own at the voltages they see in the reference. Without the start-up, 10 of
* 30 mismatch samples solved to the core's zero-current state.
xq a b2 vss arnbg_qarray
xr a b b2 s0 s1 s2 l3 l4 l5 vref vss arnbg_rnet
xsw vdd vss trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5 arnbg_trimsw
xm vdd vss vg a b vref ib i2b tail sense vcn vc arnbg_mirror
xa vdd vss a b vg tail vcn o1 arnbg_amp
cload vref vss 2p

xs vdd vss vg sense b o1 ib vc arnbg_startup

* ib and i2b loads: NMOS diodes that stand in for the squarer
xnib ib ib vss vss sg13_hv_nmos w=16u l=40u
xni2b i2b i2b vss vss sg13_hv_nmos w=8u l=40u

* Q3's cascode bias, one unit from vg
xpbias pbias vg vdd vdd sg13_hv_pmos w=2u l=10u
xnbias pbias pbias vss vss sg13_hv_nmos w=2u l=10u

.nodeset v(a)=0.7 v(b)=0.7 v(vg)={vdd-1.3} v(o1)=1.1 v(xa.hold)=0 v(xs.gs)=0.05

.control
set num_threads=1
set numdgt=8

* Offset is the differential input that holds the loop, v(inp) - v(inn),
* read at 27 C and at each end of two sweeps that start at 25 C and step
* 5 C at a time, so each point starts from its neighbour's running state.
* Each end is checked for a running core, VT ln 8 across G2.
dc temp 27 27 1
let offset_27_mv = (v(a) - v(b)) * 1e3
let running_27 = v(b) - v(b2)
dc temp 25 -40 -5
let last = length(v(a)) - 1
let offset_m40_mv = (v(a)[last] - v(b)[last]) * 1e3
let running_m40 = v(b)[last] - v(b2)[last]
dc temp 25 105 5
let last = length(v(a)) - 1
let offset_105_mv = (v(a)[last] - v(b)[last]) * 1e3
let running_105 = v(b)[last] - v(b2)[last]

if (dc1.running_27 > 0.02) & (dc2.running_m40 > 0.02) & (running_105 > 0.02)
  let drift_uv_per_c = (offset_105_mv - dc2.offset_m40_mv) / 145 * 1e3
  echo offset_m40_mv = $&dc2.offset_m40_mv
  echo offset_27_mv = $&dc1.offset_27_mv
  echo offset_105_mv = $&offset_105_mv
  echo drift_uv_per_c = $&drift_uv_per_c
else
  echo core not running at one of the temperatures
end
.endc
.end
