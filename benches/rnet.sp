* rnet: resistor ratios of the core network against the drawn lengths

* R1A from a, R1B from b and R3 from vref, each at 0.6 V. Every G2 node sits
* at the potential of b, so no current leaves b through the legs.
va na 0 0.6
vb nb 0 0.6
vr nr 0 0.6
xr a b nb nb nb nb nb nb nb vref 0 arnbg_rnet
vma na a 0
vmb nb b 0
vmr nr vref 0

.control
set num_threads=1
op
let r1a = 0.6 / i(vma)
let r1b = 0.6 / i(vmb)
let r3 = 0.6 / i(vmr)
* drawn ratios: R1B four units of 256.5 um against four of 270 um,
* R3 two units of 293.05 um against R1A
let r1b_ratio = r1b / r1a
let r3_ratio = r3 / r1a
let r1b_err_pct = (r1b_ratio / (256.5 / 270) - 1) * 100
let r3_err_pct = (r3_ratio / (2 * 293.05 / (4 * 270)) - 1) * 100
let ratio_err_pct = (abs(r1b_err_pct) + abs(r3_err_pct) + abs(abs(r1b_err_pct) - abs(r3_err_pct))) / 2
let r1a_kohm = r1a / 1e3
echo r1a_kohm = $&r1a_kohm
echo r1b_ratio = $&r1b_ratio
echo r3_ratio = $&r3_ratio
echo r1b_err_pct = $&r1b_err_pct
echo r3_err_pct = $&r3_err_pct
echo ratio_err_pct = $&ratio_err_pct
.endc

.end
