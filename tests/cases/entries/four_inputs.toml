# four inputs, the limit

[[cell]]
name = "ncl_test_1"
kind = "thmn"
m = 3
n = 4
weights = [2, 1, 1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1
