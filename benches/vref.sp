arnbg vref: settled output and supply current at code 32 after a supply ramp
.include ../design/arnbg.spice

* supply, 10 us ramp through the package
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
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05 v(xdut.xa.hold)=0

.control
set num_threads=1
tran 20n 120u 115u
meas tran vref_avg avg v(vref) from=115u to=120u
meas tran vref_pp pp v(vref) from=115u to=120u
meas tran idd_avg avg i(vsup) from=115u to=120u
let dvbe = v(xdut.b) - v(xdut.b2)
meas tran dvbe_avg avg dvbe from=115u to=120u
let idd_ua = -idd_avg*1e6
let vref_pp_mv = vref_pp*1e3

* Figures only from a core that runs and has settled. Q2's share of the G2
* drop is VT ln 8, 42 mV at -40 C and none with the bipolars off.
if (dvbe_avg > 0.02) & (vref_pp_mv < 1)
  echo vref_v = $&vref_avg
  echo idd_ua = $&idd_ua
else
  echo core not running or not settled: $&dvbe_avg V across G2, vref ripple $&vref_pp_mv mV
end

* Settled operating point of every node, for the gate-voltage check. It is
* solved with the bipolars conducting and written only where the core runs,
* so the check never reads a node still rising or a stuck solution.
op
let dvbe_op = v(xdut.b) - v(xdut.b2)
if dvbe_op > 0.02
  set filetype=ascii
  write final.raw
else
  echo operating point has the core off: $&dvbe_op V across G2
end
.endc
.end
