# Corners for the corner picker: slow_cold with passives other than the locked file's, and no fast_hot
kind = "analog"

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
res = "wcs"
cap = "bcs"
hbt = "typ"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.6
temp = 105
res = "bcs"
