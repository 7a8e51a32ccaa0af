# nor2_t layout source
cell = "nor2_t"
sites = 4
pins = ["A", "B", "Y"]
placement_limit = 10.0
routing_limit = 20.0
column_weight = 50
