# a corner line that is no assignment
[[corner]]
name    = "tt"
process tt
