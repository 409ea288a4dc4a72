[[corner]]
name = "tt"
process = "xx"
vdd = 3.3
temp = 25
