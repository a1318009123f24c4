# variant smtncl1

[[cell]]
name = "ncl_test_1"
kind = "thmn"
m = 2
n = 3
weights = [1, 1, 1]
variant = "smtncl1"
reset = "none"
inverted = false
drive = 1
