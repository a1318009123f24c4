# a thmn entry next to a kind that has no function model yet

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

[[cell]]
name = "ncl_dregs_1"
kind = "dreg"
m = 2
n = 2
weights = [1, 1]
variant = "smtncl1"
reset = "none"
inverted = false
drive = 1
