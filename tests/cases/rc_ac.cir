RC low-pass for the wrdata reader case, complex columns
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 1 1k 100k
wrdata rc_ac.txt v(out)
quit
.endc
.end
