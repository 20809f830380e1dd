# two corners and a row
kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[spec]]
name = "step_up"
