arnbg noise: output noise density at code 32, every generator written for arnbg.noise
.include ../design/arnbg.spice

* supply through the package, also the noise analysis' input source
vsup sup 0 dc {vdd} ac 1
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
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05 v(xdut.xa.hold)=0 v(xdut.xs.st)=1.1 v(xdut.xs.vr)=0.5

* KLU gives wrong .noise results. This ngspice 45 starts on Sparse 1.3 when
* nothing asks for KLU, and the option pins it whatever an init file says.
.options sparse

.control
set num_threads=1
save vref xdut.b xdut.b2
op
let vref_op = v(vref)
let dvbe_op = v(xdut.b) - v(xdut.b2)

* Noise only from a running core, from the same nodeset. The save list would
* also empty the noise plot, so it is dropped first. A points-per-summary of
* 1 keeps every generator in noise1, and sqrnoise writes them in V^2/Hz,
* where they add and where a negative one shows.
if dvbe_op > 0.02
  echo core running: vref $&vref_op V and $&dvbe_op V across G2
  delete all
  set sqrnoise
  noise v(vref) vsup dec 50 0.1 100k 1
  setplot noise1
  set filetype=ascii
  write noise.raw
else
  echo operating point has the core off: $&dvbe_op V across G2
end
.endc
.end
