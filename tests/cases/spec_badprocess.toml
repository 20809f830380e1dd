# a corner outside the kit's five processes
[[corner]]
name    = "odd"
process = "tx"
vdd     = 1.80
temp    = 27
