# xor2_t layout source
cell = "xor2_t"
sites = 8
pins = ["A", "B", "X"]
placement_limit = 10.0
routing_limit = 30.0
column_weight = 50
