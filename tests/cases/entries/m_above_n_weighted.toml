# threshold above the input count, inside the weight sum (TH54w22)

[[cell]]
name = "ncl_test_1"
kind = "thmn"
m = 5
n = 4
weights = [2, 2, 1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1
