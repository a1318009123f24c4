# threshold equal to the weight sum

[[cell]]
name = "ncl_test_1"
kind = "thmn"
m = 6
n = 4
weights = [2, 2, 1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1
