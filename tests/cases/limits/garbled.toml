# a corner cut off in the middle of a line
[[corner]]
name = "tt"
process = "tt
vdd = 3.30
