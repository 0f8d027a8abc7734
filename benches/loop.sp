arnbg loop: core loop gain, broken where the amplifier sinks from the mirror master

* supply through the package, ac ground
vsup sup 0 {vdd}
rsup sup sl 1
lsup sl vdd 10n
vgnd vss 0 0

* trim pins at {code}, a high bit tied to the supply, through the pad resistance
.param code = {code}
et0 pin0 vss sup vss {floor(code/1) - 2*floor(code/2)}
et1 pin1 vss sup vss {floor(code/2) - 2*floor(code/4)}
et2 pin2 vss sup vss {floor(code/4) - 2*floor(code/8)}
et3 pin3 vss sup vss {floor(code/8) - 2*floor(code/16)}
et4 pin4 vss sup vss {floor(code/16) - 2*floor(code/32)}
et5 pin5 vss sup vss {floor(code/32) - 2*floor(code/64)}
rt0 trim0 pin0 1k
rt1 trim1 pin1 1k
rt2 trim2 pin2 1k
rt3 trim3 pin3 1k
rt4 trim4 pin4 1k
rt5 trim5 pin5 1k

* the top level, with the amplifier's output on its own node vgr
xq a b2 vss arnbg_qarray
xr a b b2 s0 s1 s2 l3 l4 l5 vref vss arnbg_rnet
xsw vdd vss trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 b2 l3 l4 l5 arnbg_trimsw
xm vdd vss vg a b vref ib i2b tail sense vcn vc arnbg_mirror
xa vdd vss a b vgr tail vcn o1 arnbg_amp
xs vdd vss vg sense b o1 ib vc arnbg_startup
xsq vdd vss ib iin i2b isq arnbg_squarer
xc vdd vss vg a iin isq vref arnbg_curv
cload vref vss 2p

* Tian probe: series voltage and shunt current injection at vg
vz vg vgr dc 0 ac {vac}
iz vss vg dc 0 ac {iac}
.param vac=1 iac=0

.control
set num_threads=1
op
let vref_op = v(vref)
let dvbe_op = v(b) - v(b2)
echo vref_op = $&vref_op
ac dec 40 10 1g
let vr1 = v(vgr)
let vf1 = v(vg)
alterparam vac=0
alterparam iac=1
reset
op
ac dec 40 10 1g
let i2 = i(vz)
let tv = -ac1.vr1/ac1.vf1
let ti = i2/(1-i2)
let tl = (tv*ti-1)/(tv+ti+2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_gain_db = tdb[0]
meas ac funity when tdb=0
meas ac phase_unity find tph at=funity
meas ac f180 when tph=-180
meas ac gain180 find tdb at=f180
let pm = 180 + phase_unity
let gm = -gain180
let fu_khz = funity/1e3
echo loop_dc_db = $&dc_gain_db
echo fu_khz = $&fu_khz
* figures only from a running core
if (op1.vref_op > 0.4) & (op1.dvbe_op > 0.02)
  echo pm_deg = $&pm
  echo gm_db = $&gm
else
  echo core not running
end
.endc
.end
