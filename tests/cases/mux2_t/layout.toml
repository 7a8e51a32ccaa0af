# mux2_t layout source
cell = "mux2_t"
sites = 12
pins = ["A0", "A1", "S", "X"]
placement_limit = 10.0
routing_limit = 60.0
column_weight = 50
