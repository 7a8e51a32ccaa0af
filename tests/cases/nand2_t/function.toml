# nand2_t function
cell = "nand2_t"
inputs = ["A", "B"]

[[output]]
name = "Y"
function = "!(A&B)"
