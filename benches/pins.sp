arnbg pins: trim pin currents against their pulls, switch on-resistance and gate drive
.include ../design/arnbg.spice

vsup vdd 0 dc {vdd}
vgnd vss 0 0

* Every pin driven to vdd first (code 63). Pin 5 goes through rp5 so that it
* can be left open later.
vp0 trim0 0 dc {vdd}
vp1 trim1 0 dc {vdd}
vp2 trim2 0 dc {vdd}
vp3 trim3 0 dc {vdd}
vp4 trim4 0 dc {vdd}
vp5 drive5 0 dc {vdd}
rp5 drive5 trim5 1

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 arnbg
cload vref vss 2p
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05 v(xdut.xa.hold)=0

* G2 legs as drawn in arnbg_rnet, each alone at 1 V, to give the switches'
* share of their legs
vtf tf 0 1
xtf tf 0 0 rppd w=1u l=179.92u
vt3 t3 0 1
xt3_1 t3 t3_1 0 rppd w=1u l=279.11u
xt3_2 t3_1 t3_2 0 rppd w=1u l=279.11u
xt3_3 t3_2 t3_3 0 rppd w=1u l=279.11u
xt3_4 t3_3 t3_4 0 rppd w=1u l=279.11u
xt3_5 t3_4 t3_5 0 rppd w=1u l=279.11u
xt3_6 t3_5 t3_6 0 rppd w=1u l=279.11u
xt3_7 t3_6 t3_7 0 rppd w=1u l=279.11u
xt3_8 t3_7 0 0 rppd w=1u l=279.11u
vt4 t4 0 1
xt4_1 t4 t4_1 0 rppd w=1u l=279.04u
xt4_2 t4_1 t4_2 0 rppd w=1u l=279.04u
xt4_3 t4_2 t4_3 0 rppd w=1u l=279.04u
xt4_4 t4_3 0 0 rppd w=1u l=279.04u
vt5 t5 0 1
xt5_1 t5 t5_1 0 rppd w=1u l=280.615u
xt5_2 t5_1 0 0 rppd w=1u l=280.615u

.control
set num_threads=1

* Pins high. Current is into the pin, in uA. On-resistance is 1/gds, since
* each switch carries its leg's current at a few hundred microvolts.
op
let pin0 = -i(vp0)*1e6
let pin1 = -i(vp1)*1e6
let pin2 = -i(vp2)*1e6
let pin3 = -i(vp3)*1e6
let pin4 = -i(vp4)*1e6
let pin5 = -i(vp5)*1e6
echo pin0_high_ua = $&pin0
echo pin1_high_ua = $&pin1
echo pin2_high_ua = $&pin2
echo pin3_high_ua = $&pin3
echo pin4_high_ua = $&pin4
echo pin5_high_ua = $&pin5

let fixed = -1/i(vtf)
let leg3 = -1/i(vt3)
let leg4 = -1/i(vt4)
let leg5 = -1/i(vt5)
let ron0 = 1/@n.xdut.xsw.xsw0.nsg13_hv_nmos[gds]
let ron1 = 1/@n.xdut.xsw.xsw1.nsg13_hv_nmos[gds]
let ron2 = 1/@n.xdut.xsw.xsw2.nsg13_hv_nmos[gds]
let ron3 = 1/@n.xdut.xsw.xsw3.nsg13_hv_nmos[gds]
let ron4 = 1/@n.xdut.xsw.xsw4.nsg13_hv_nmos[gds]
let ron5 = 1/@n.xdut.xsw.xsw5.nsg13_hv_nmos[gds]
let share0 = 100*ron0/fixed
let share1 = 100*ron1/fixed
let share2 = 100*ron2/fixed
let share3 = 100*ron3/leg3
let share4 = 100*ron4/leg4
let share5 = 100*ron5/leg5
let gate0 = v(xdut.xsw.g0)
let gate5 = v(xdut.xsw.g5)
let source = v(xdut.b2)
echo ron0_ohm = $&ron0
echo ron1_ohm = $&ron1
echo ron2_ohm = $&ron2
echo ron3_ohm = $&ron3
echo ron4_ohm = $&ron4
echo ron5_ohm = $&ron5
echo ron0_pct = $&share0
echo ron1_pct = $&share1
echo ron2_pct = $&share2
echo ron3_pct = $&share3
echo ron4_pct = $&share4
echo ron5_pct = $&share5
let fixed_kohm = fixed/1e3
echo fixed_leg_kohm = $&fixed_kohm
echo gate0_v = $&gate0
echo gate5_v = $&gate5
echo source_v = $&source

* pin 5 open, so its pull-up alone drives the gate
alter rp5 r = 1e15
op
let ron5 = 1/@n.xdut.xsw.xsw5.nsg13_hv_nmos[gds]
let share5 = 100*ron5/(-1/i(vt5))
let gate5 = v(xdut.xsw.g5)
echo ron5_open_ohm = $&ron5
echo ron5_open_pct = $&share5
echo gate5_open_v = $&gate5

* every pin low (code 0)
alter rp5 r = 1
alter vp0 dc = 0
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0
alter vp4 dc = 0
alter vp5 dc = 0
op
let pin0 = -i(vp0)*1e6
let pin1 = -i(vp1)*1e6
let pin2 = -i(vp2)*1e6
let pin3 = -i(vp3)*1e6
let pin4 = -i(vp4)*1e6
let pin5 = -i(vp5)*1e6
echo pin0_low_ua = $&pin0
echo pin1_low_ua = $&pin1
echo pin2_low_ua = $&pin2
echo pin3_low_ua = $&pin3
echo pin4_low_ua = $&pin4
echo pin5_low_ua = $&pin5
.endc
.end
