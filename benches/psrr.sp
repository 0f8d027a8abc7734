arnbg psrr: supply rejection at a trim code
.include ../design/arnbg.spice

* supply with a unit ac signal, through the package
vsup sup 0 dc {vdd} ac 1
rsup sup sl 1
lsup sl vdd 10n
vgnd vss 0 0

* trim pins at {code}, a high bit tied to the same supply, through the pad resistance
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

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 arnbg
cload vref vss 2p

* start the operating point in the running state, as the startup bench does
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05 v(xdut.xa.hold)=0

.control
set num_threads=1
op
let vref_op = v(vref)
let dvbe_op = v(xdut.b) - v(xdut.b2)
echo vref_op = $&vref_op
ac dec 20 10 100meg
let rejection = -db(v(vref))
meas ac rej_10k find rejection at=10k
meas ac rej_10m find rejection at=10meg
meas ac rej_min min rejection from=10 to=10meg

* figures only from a running core
if (op1.vref_op > 0.4) & (op1.dvbe_op > 0.02)
  echo psrr_10k_db = $&rej_10k
  echo psrr_10m_db = $&rej_10m
  echo psrr_min_db = $&rej_min
else
  echo core not running
end
.endc
.end
