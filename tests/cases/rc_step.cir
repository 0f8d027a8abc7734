RC step for the wrdata reader case
V1 in 0 PULSE(0 0.6 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 25n 12u 0 5n
linearize v(out)
wrdata rc_step.txt v(out)
quit
.endc
.end
