Startup case: VREF overshoots after the 10 us ramp and falls back into its band
vsup vdd 0 dc 3.3 pwl(0 0 10u 3.3)
rsup vdd 0 10k
vref vref 0 dc 0.6 pwl(0 0 10u 0 12u 0.66 20u 0.6)
vb b 0 dc 0.042
vb2 b2 0 dc 0
.control
op
let vref_op = v(vref)
let dvbe_op = v(b) - v(b2)
tran 1u 24u 0 1u
let vfinal = 0*time + op1.vref_op
let running = 0*time + op1.dvbe_op
wrdata startup_overshoot.txt v(vref) vfinal running
quit
.endc
.end
