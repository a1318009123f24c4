# weighted first input, the rest at weight 1

[[cell]]
name = "ncl_test_1"
kind = "thmn"
m = 3
n = 3
weights = [2, 1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1
