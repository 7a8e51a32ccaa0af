# lat_t layout source
cell = "lat_t"
sites = 15
pins = ["D", "GATE", "RESET_B", "Q"]
placement_limit = 10.0
routing_limit = 60.0
column_weight = 50
