kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.0
res = "high"
cap = "high"
