# the block has no clock and the cells have no timing arcs yet, so only
# the port loads are set
set_load 0.005 [all_outputs]
