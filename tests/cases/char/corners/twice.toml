[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 25
