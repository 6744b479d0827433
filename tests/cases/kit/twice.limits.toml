kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 25

[[corner]]
name = "tt"
process = "tt"
vdd = 0.9
temp = 25
