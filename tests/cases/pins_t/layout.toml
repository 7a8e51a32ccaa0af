# pins_t layout source
# Keep 4 sites: each of the four pins needs its own Metal2 track of the block,
# 0.48 um apart, and 4 sites hold only three. The layout failure tests expect
# this cell not to route.
cell = "pins_t"
sites = 4
pins = ["A1", "A2", "Y1", "Y2"]
placement_limit = 10.0
routing_limit = 60.0
column_weight = 50
