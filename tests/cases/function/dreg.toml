# the register bit on its own, until its layout exists and it joins cells.toml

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
