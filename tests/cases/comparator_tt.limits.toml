# one corner for the comparator's planted operating points
kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
