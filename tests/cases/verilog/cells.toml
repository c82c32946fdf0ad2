# The two cells of make_liberty.py, as rules/dml_cells.toml describes them

[dml_nor2a]
output = "Y"
inputs = ["A", "B"]
mode_pin = "CLK"
level = 1

[dml_nand2b]
output = "Y"
inputs = ["A", "B"]
mode_pin = "CLKB"
level = 0
