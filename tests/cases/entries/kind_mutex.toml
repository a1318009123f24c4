# kind mutex

[[cell]]
name = "ncl_test_1"
kind = "mutex"
m = 1
n = 2
weights = [1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1
