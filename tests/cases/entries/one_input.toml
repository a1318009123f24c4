# one input

[[cell]]
name = "ncl_test_1"
kind = "thmn"
m = 1
n = 1
weights = [1]
variant = "static"
reset = "none"
inverted = false
drive = 1
