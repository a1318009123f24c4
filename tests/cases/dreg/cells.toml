# the register bit for the characteriser, record, Liberty and datasheet tests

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
