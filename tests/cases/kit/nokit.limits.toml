kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 25

[[corner]]
name = "nokit_hot"
process = "nokit"
vdd = 1.0
temp = 100
