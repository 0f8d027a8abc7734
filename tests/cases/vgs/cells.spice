* vgs case cells
.subckt stage vdd vss g
vmid mid vss dc 1.2
xn mid g vss vss sg13_hv_nmos w=1u l=1u
xp mid g vdd vdd sg13_hv_pmos
+ w=2u l=1u
.ends stage

.subckt pair vdd vss ga gb
xa vdd vss ga stage
xb vdd vss gb stage
.ends pair

* MOS capacitor whose plate sits 0.5 V under its gate, body at vss
.subckt moscap vss g s
xn s g s vss sg13_hv_nmos w=1u l=1u
.ends moscap
