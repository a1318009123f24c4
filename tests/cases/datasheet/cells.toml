[[cell]]
name = "ncl_th23_1"
kind = "thmn"
m = 2
n = 3
weights = [1, 1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1
