# lats_t layout source
# The latch of lat_t in two sections joined by trunks. It routes at 16 sites in
# the section order that `iterflop explore lat_t --sites 15 --widest 20` found
# for lat_t's two sections (reports/explore_runs.md), where lat_t routes at 15
# in one model.
cell = "lats_t"
sites = 16
pins = ["D", "GATE", "RESET_B", "Q"]
placement_limit = 10.0
routing_limit = 60.0
column_weight = 50

section_order = ["store", "gate flipped"]

[[section]]
name = "gate"
devices = ["MNG1", "MPG1", "MNG2", "MPG2"]

[[section]]
name = "store"
devices = ["MNT", "MPT", "MNY", "MNR", "MPY", "MPR", "MPF1", "MPF2", "MNF2", "MNF1", "MNQ", "MPQ"]

[[trunk]]
net = "gn"

[[trunk]]
net = "gp"
