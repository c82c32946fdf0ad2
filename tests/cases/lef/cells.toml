# Kit cells copied by kit_copy.py, described like rules/dml_cells.toml.
# B of case_nand2 stands in for a mode pin.

[case_nand2]
output = "Y"
inputs = ["A"]
mode_pin = "B"
level = 0

[case_dfrbpq]
output = "Q"
inputs = ["D", "RESET_B", "CLK"]
