* resistor stand-ins for the hv MOS models, terminals d g s b
.subckt sg13_hv_nmos d g s b w=1u l=1u
rds d s 1meg
rgs g s 1g
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u
rds d s 1meg
rgs g s 1g
.ends sg13_hv_pmos
