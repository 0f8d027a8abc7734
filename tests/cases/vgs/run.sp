* vgs case: two stages and a MOS capacitor, whose gate peaks at 3.45 V mid-ramp
.include hv_stub.spice
.include cells.spice
vsup vdd 0 pwl(0 0 1u 3.3)
vga ga 0 pwl(0 0 1u 2.5)
vgb gb 0 pwl(0 3.3 1u 0.4)
vgc gc 0 pwl(0 0 0.5u 3.45 1u 2.0)
vsc sc 0 pwl(0 0 0.5u 2.95 1u 1.5)
xdut vdd 0 ga gb pair
xc 0 gc sc moscap
.control
tran 0.25u 1u
linearize
set filetype=ascii
write final.txt
set filetype=binary
write final.bin
quit
.endc
.end
