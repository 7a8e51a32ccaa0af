# invw_t layout source
cell = "invw_t"
sites = 3
pins = ["A", "Y"]
placement_limit = 10.0
routing_limit = 20.0
column_weight = 50
