# and2_t layout source
cell = "and2_t"
sites = 5
pins = ["A", "B", "X"]
placement_limit = 10.0
routing_limit = 30.0
column_weight = 50
metal1_stops = 3
