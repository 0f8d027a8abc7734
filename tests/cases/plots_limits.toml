# Corners for the plots' reader: one with its passives left at typ, one with all three given
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "bcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "vref_typical"
figure = "vref.vref_v"
max = 0.612
