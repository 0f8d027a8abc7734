arnbg dip: recovery after the supply dips to 1.5 V for 10 us
.include ../design/arnbg.spice

* Supply settled at {vdd}, falls from 10 to 11 us, holds 1.5 V for 10 us, and
* returns from 21 to 22 us. arnbg.dip reads these times and checks v(sup).
vsup sup 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u 1.5 21u 1.5 22u {vdd})
rsup sup sl 1
lsup sl vdd 10n
vgnd vss 0 0

* trim pins at code 32 through the pad resistance
rt0 trim0 vss 1k
rt1 trim1 vss 1k
rt2 trim2 vss 1k
rt3 trim3 vss 1k
rt4 trim4 vss 1k
rt5 trim5 sup 1k

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 arnbg
cload vref vss 2p
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05 v(xdut.xa.hold)=0

* The transient starts from the operating point at {vdd}, solved with the
* bipolars conducting, and runs 78 us past the return edge. The last 5 us
* give the final value, its ripple and the G2 drop.
.control
set num_threads=1
save sup vref xdut.b xdut.b2
tran 20n 100u
let running = v(xdut.b) - v(xdut.b2)
wrdata dip.txt v(sup) v(vref) running
.endc
.end
