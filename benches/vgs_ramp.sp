arnbg vgs_ramp: gate oxide voltages through a supply ramp with every trim pin already at 3.6 V
.include ../design/arnbg.spice

* supply, dc value for the operating point, 10 us ramp for the transient
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup sl 1
lsup sl vdd 10n
vgnd vss 0 0

* Fuse logic on its own supply can hold the pins high before vdd arrives, so
* every pin sits at 3.6 V from the start (code 63), whatever the supply corner.
vpin pin 0 3.6
rt0 trim0 pin 1k
rt1 trim1 pin 1k
rt2 trim2 pin 1k
rt3 trim3 pin 1k
rt4 trim4 pin 1k
rt5 trim5 pin 1k

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 arnbg
cload vref vss 2p
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.xs.gs)=0.05 v(xdut.xa.hold)=0

.control
set num_threads=1
save nointernals

* Settled point, written only where the core runs, as in the vref bench
op
let dvbe_op = v(xdut.b) - v(xdut.b2)
if dvbe_op > 0.02
  set filetype=ascii
  write final.raw
else
  echo operating point has the core off: $&dvbe_op V across G2
end

* The ramp starts from its own operating point with vdd at 0 and the pins
* high. Every accepted time point is kept, so a short peak is never skipped,
* and the file is binary because it holds every node of the reference.
tran 20n 60u
set filetype=binary
write ramp.raw
.endc
.end
