kind = "analog"
kit = "sky130"

[spice]
options = "gmin=1e-15"

[[spec]]
name = "pattern_errors"
figure = "pattern.errors"
max = 0
