* qarray: VBE(Q1) - VBE(Q2) of the core array at equal currents

* Each branch is fed 1.6 uA from vdd, the PTAT current that Q1 and Q2 carry in
* the core at 27 C. At equal currents the difference is VT ln 8.
vsup sup 0 {vdd}
ia sup a 1.6u
ib2 sup b2 1.6u

xq a b2 0 arnbg_qarray

* thermal voltage at the simulation temperature
bvt vt 0 v = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
op
let dvbe = v(a) - v(b2)
let ideal = v(vt) * ln(8)
let dvbe_mv = dvbe * 1e3
let ideal_mv = ideal * 1e3
let dvbe_err_pct = (dvbe / ideal - 1) * 100
echo dvbe_mv = $&dvbe_mv
echo ideal_mv = $&ideal_mv
echo dvbe_err_pct = $&dvbe_err_pct
.endc

.end
