# mux2_t function
cell = "mux2_t"
inputs = ["A0", "A1", "S"]

[[output]]
name = "X"
function = "(A0&!S)|(A1&S)"
