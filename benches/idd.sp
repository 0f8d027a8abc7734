arnbg idd: settled supply current at a trim code
.include ../design/arnbg.spice

vsup vdd 0 dc {vdd}
vgnd vss 0 0

* trim pins at {code}, driven from their own sources, so i(vsup) is the core's alone
.param code = {code}
et0 pin0 vss vdd vss {floor(code/1) - 2*floor(code/2)}
et1 pin1 vss vdd vss {floor(code/2) - 2*floor(code/4)}
et2 pin2 vss vdd vss {floor(code/4) - 2*floor(code/8)}
et3 pin3 vss vdd vss {floor(code/8) - 2*floor(code/16)}
et4 pin4 vss vdd vss {floor(code/16) - 2*floor(code/32)}
et5 pin5 vss vdd vss {floor(code/32) - 2*floor(code/64)}
rt0 trim0 pin0 1k
rt1 trim1 pin1 1k
rt2 trim2 pin2 1k
rt3 trim3 pin3 1k
rt4 trim4 pin4 1k
rt5 trim5 pin5 1k

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 arnbg
cload vref vss 2p
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05 v(xdut.xa.hold)=0

.control
set num_threads=1
op
let dvbe_op = v(xdut.b) - v(xdut.b2)
let idd_ua = -i(vsup)*1e6
if dvbe_op > 0.02
  echo idd_ua = $&idd_ua
else
  echo core not running: $&dvbe_op V across G2
end
.endc
.end
