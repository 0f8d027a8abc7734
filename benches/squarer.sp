* squarer: law error of arnbg_squarer against Iin^2/(8IB)

* supply through the bond wire
vsup vsrc 0 {vdd}
rsup vsrc vwire 1
lsup vwire vdd 10n

* mirror outputs, one and two units, from their own rail so vsup sees the squarer alone
vport vport 0 {vdd}
iib vport ib 1.05u
ii2b vport i2b 2.1u

* input, pulled out of the squarer
iin iin 0 0

xsq vdd 0 ib iin i2b isq arnbg_squarer

* load, a copy of the next stage's input diode
vmeas isq isql 0
xnl_1 isql isql 0 0 sg13_hv_nmos w=10u l=10u
xnl_2 isql isql 0 0 sg13_hv_nmos w=10u l=10u
xnl_3 isql isql 0 0 sg13_hv_nmos w=10u l=10u
xnl_4 isql isql 0 0 sg13_hv_nmos w=10u l=10u
xnl_5 isql isql 0 0 sg13_hv_nmos w=10u l=10u

.control
set num_threads=1

* Bias check at zero input. The supply then carries IB through Pc and Pd and
* I1 = IB through Pa and its copy. IB is 3/4 of the ib current by design.
op
let ibias = 0.75 * 1.05e-6
let bias_meas = -i(vsup) / 3
let bias_ua = bias_meas * 1e6
let ib_v = v(ib)
let i2b_v = v(i2b)
echo bias_ua = $&bias_ua
echo ib_v = $&ib_v
echo i2b_v = $&i2b_v
if abs(bias_meas / ibias - 1) > 0.2
  echo Error: squarer bias is not within 20 % of its nominal value
  quit
end

* input from -4IB to +4IB
dc iin -3.15u 3.15u 0.0315u
let ibias = 0.75 * 1.05e-6
let input = "i-sweep"
let output = i(vmeas)
let ideal = input * input / (8 * ibias)
let error = abs(output - ideal) / (2 * ibias) * 100
let middle = (input ge 1.2 * ibias - 1e-12) * (input le 3.2 * ibias + 1e-12)
let law_err_pct = vecmax(error)
let law_err_mid_pct = vecmax(error * middle)
meas dc isq_at_mid find output at=1.575u
let isq_mid_ua = isq_at_mid * 1e6
echo law_err_pct = $&law_err_pct
echo law_err_mid_pct = $&law_err_mid_pct
echo isq_mid_ua = $&isq_mid_ua
.endc

.end
