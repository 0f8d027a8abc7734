* vgs case: two stages, the gates ramp to 2.5 V and fall to 0.4 V
.include hv_stub.spice
.include cells.spice
vsup vdd 0 pwl(0 0 1u 3.3)
vga ga 0 pwl(0 0 1u 2.5)
vgb gb 0 pwl(0 3.3 1u 0.4)
xdut vdd 0 ga gb pair
.control
tran 0.25u 1u
linearize
set filetype=ascii
write final.txt
quit
.endc
.end
