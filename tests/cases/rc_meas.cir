RC step measurements for the figure parser case
V1 in 0 PULSE(0 0.6 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
.control
tran 25n 12u 0 5n
meas tran vavg avg v(out) from=10u to=12u
meas tran t90 when v(out)=0.54 rise=1
let t90_us = t90*1e6
echo t90_us = $&t90_us
quit
.endc
.end
