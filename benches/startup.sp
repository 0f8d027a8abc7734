arnbg startup: settling after a 10 us supply ramp
.include ../design/arnbg.spice

* supply, dc value for the operating point, 10 us ramp for the transient
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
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

* The final value comes from this sample's own operating point with the
* bipolars conducting and the start-up released, never from the end of the
* transient, so a core that sticks at part current does not count as settled.
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05 v(xdut.xa.hold)=0

.control
set num_threads=1
op
let vref_op = v(vref)
let dvbe_op = v(xdut.b) - v(xdut.b2)
echo vref_final = $&vref_op
echo dvbe_v = $&dvbe_op

* Settled start-up current into the core: the pulls on vg, b and vc, the
* steering pair's branch into o1 and the precharge of ib
let leak = abs(@n.xdut.xs.xnp_1.nsg13_hv_nmos[ids]) + abs(@n.xdut.xs.xnp_2.nsg13_hv_nmos[ids])
let leak = leak + abs(@n.xdut.xs.xnb.nsg13_hv_nmos[ids]) + abs(@n.xdut.xs.xnvcp.nsg13_hv_nmos[ids])
let leak = leak + abs(@n.xdut.xs.xpsa.nsg13_hv_pmos[ids])
let leak = leak + abs(@n.xdut.xs.xpib.nsg13_hv_pmos[ids])
let leak_na = leak * 1e9
echo leak_na = $&leak_na
tran 20n 100u
let vfinal = 0*time + op1.vref_op
let running = 0*time + op1.dvbe_op
wrdata startup.txt v(vref) vfinal running
.endc
.end
