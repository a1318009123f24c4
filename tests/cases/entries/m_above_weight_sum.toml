# threshold one above the weight sum

[[cell]]
name = "ncl_test_1"
kind = "thmn"
m = 2
n = 3
weights = [1, 1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1

[[cell]]
name = "ncl_test_2"
kind = "thmn"
m = 7
n = 4
weights = [2, 2, 1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1
