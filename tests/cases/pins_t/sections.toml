# pins_t layout source in two sections
# The explore and failure tests use it: at 4 sites the four pins need four
# Metal2 tracks of the block and the cell holds three, so a section cannot route.
cell = "pins_t"
sites = 4
pins = ["A1", "A2", "Y1", "Y2"]
placement_limit = 10.0
routing_limit = 60.0
column_weight = 50

[[section]]
name = "first"
devices = ["MN1", "MP1"]

[[section]]
name = "second"
devices = ["MN2", "MP2"]
