# Kit cells described as rules/dml_cells.toml describes ours, for the characterisation tests

[sg13g2_nand2_1]
output = "Y"
inputs = ["A", "B"]
function = "!(A & B)"

[sg13g2_nor2_1]
output = "Y"
inputs = ["A", "B"]
function = "!(A | B)"
