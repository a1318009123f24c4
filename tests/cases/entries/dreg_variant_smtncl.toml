# dreg drawn SMTNCL, without the hold

[[cell]]
name = "ncl_test_1"
kind = "dreg"
m = 2
n = 2
weights = [1, 1]
variant = "smtncl1"
reset = "none"
inverted = false
drive = 1

[[cell]]
name = "ncl_test_2"
kind = "dreg"
m = 2
n = 2
weights = [1, 1]
variant = "smtncl"
reset = "none"
inverted = false
drive = 1
