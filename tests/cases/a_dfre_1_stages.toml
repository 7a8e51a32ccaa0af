# A_dfre_1 layout source
cell = "A_dfre_1"
sites = 32
pins = ["DE", "D", "CLK", "RESET_B", "Q"]
placement_limit = 20.0
routing_limit = 60.0
column_weight = 50
stage_order = ["enable", "master_gate", "master", "clock", "slave_gate", "slave", "output"]

[[stage]]
name = "enable"
devices = ["MN3", "MP3", "MN4", "MP4", "MN5", "MP5"]

[[stage]]
name = "master_gate"
devices = ["MN6", "MP6"]

[[stage]]
name = "master"
devices = ["MP9", "MP10", "MN10", "MN9", "MN7", "MN8", "MP7", "MP8"]

[[stage]]
name = "slave_gate"
devices = ["MN11", "MP11"]

[[stage]]
name = "slave"
devices = ["MP13", "MP14", "MP15", "MN15", "MN13", "MN14"]

[[stage]]
name = "output"
devices = ["MN12", "MP12", "MN16", "MP16"]

[[stage]]
name = "clock"
devices = ["MN1", "MP1", "MN2", "MP2"]
