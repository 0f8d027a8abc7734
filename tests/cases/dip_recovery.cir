Dip case: VREF sags in the supply dip, overshoots on the return and settles
vsup sup 0 dc 3.3 pwl(0 3.3 10u 3.3 11u 1.5 21u 1.5 22u 3.3)
rsup sup 0 10k
vref vref 0 dc 0.6 pwl(0 0.6 10u 0.6 12u 0.48 21u 0.52 22.5u 0.9 28u 0.57 34u 0.6 100u 0.6)
vb b 0 dc 0.042
vb2 b2 0 dc 0
.control
tran 0.25u 100u
let running = v(b) - v(b2)
wrdata dip_recovery.txt v(sup) v(vref) running
quit
.endc
.end
