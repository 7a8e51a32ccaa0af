# lat_t layout source in two sections
# A designer's case for the section router: the latch routes at 15 sites in one
# model and is listed in signoff/pending at 16 sites in two sections.
cell = "lat_t"
sites = 16
pins = ["D", "GATE", "RESET_B", "Q"]
placement_limit = 10.0
routing_limit = 60.0
column_weight = 50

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
