# a21oi_t layout source
cell = "a21oi_t"
sites = 5
pins = ["A1", "A2", "B1", "Y"]
placement_limit = 10.0
routing_limit = 30.0
column_weight = 50
metal1_stops = 3
