# dff_t layout source
# Width, stage columns and stage order as `iterflop explore dff_t` found them
# (reports/explore_runs.md): 30 sites, against 27 for sg13g2_dfrbpq_1.
cell = "dff_t"
sites = 30
pins = ["D", "CLK", "RESET_B", "Q"]
placement_limit = 20.0
routing_limit = 60.0
column_weight = 50

stage_order = ["slave", "output flipped", "slave_gate", "master", "master_gate", "clock"]

[[stage]]
name = "master_gate"
columns = 2
devices = ["MN6", "MP6"]

[[stage]]
name = "master"
columns = 9
devices = ["MP9", "MP10", "MN10", "MN9", "MN7", "MN8", "MP7", "MP8"]

[[stage]]
name = "slave_gate"
columns = 3
devices = ["MN11", "MP11"]

[[stage]]
name = "slave"
columns = 5
devices = ["MP13", "MP14", "MP15", "MN15", "MN13", "MN14"]

[[stage]]
name = "output"
devices = ["MN12", "MP12", "MN16", "MP16"]

[[stage]]
name = "clock"
devices = ["MN1", "MP1", "MN2", "MP2"]
