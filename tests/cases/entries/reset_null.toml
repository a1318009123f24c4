# reset to NULL

[[cell]]
name = "ncl_test_1"
kind = "thmn"
m = 2
n = 2
weights = [1, 1]
variant = "static"
reset = "null"
inverted = false
drive = 1
