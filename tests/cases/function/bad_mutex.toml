# a thmn entry next to a mutex entry with a threshold that a MUTEX does not take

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
name = "ncl_mutex_1"
kind = "mutex"
m = 2
n = 2
weights = [1, 1]
variant = "static"
reset = "none"
inverted = false
drive = 1
