noise_rc: two 10 kohm resistors in parallel with 1 nF, a known band integral
v1 in 0 dc 0 ac 1
r1 in out 10k
r2 out 0 10k
c1 out 0 1n
.control
set num_threads=1
set sqrnoise
noise v(out) v1 dec 20 1 10meg 1
setplot noise1
set filetype=ascii
write noise_rc.txt
.endc
.end
