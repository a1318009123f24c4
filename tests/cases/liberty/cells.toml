# the cells that have characterisation records in this folder

[[cell]]
name = "ncl_th22r_1"
kind = "thmn"
m = 2
n = 2
weights = [1, 1]
variant = "static"
reset = "null"
inverted = false
drive = 1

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
