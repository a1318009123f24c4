# one good entry between two bad ones

[[cell]]
name = "ncl_test_2"
kind = "thmn"
m = 0
n = 3
weights = [1, 1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1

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
name = "ncl_test_3"
kind = "thmn"
m = 2
n = 2
weights = [1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 0
