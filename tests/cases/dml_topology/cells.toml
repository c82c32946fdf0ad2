# Gate counts of the count cases, in the form of rules/dml_cells.toml

[count_exact]
output = "Y"
inputs = ["A"]
function = "!A"
mode_pin = "CLK"
level = 1
gates = { type_a_footless = 1 }

[count_one_under]
output = "Y"
inputs = ["A"]
function = "!A"
mode_pin = "CLK"
level = 1
gates = { type_a_footless = 2 }

[count_one_over]
output = "Y"
inputs = ["A"]
function = "!A"
mode_pin = "CLK"
level = 1
gates = { type_a_footless = 1 }
