# The six cells of rules/dml_cells.toml whose Liberty plain_cells.lib and plain_cells.json hold, from made_up.py

[dml_nor2a]
output = "Y"
inputs = ["A", "B"]
function = "!(A | B)"
mode_pin = "CLK"
level = 1

[dml_nand2b]
output = "Y"
inputs = ["A", "B"]
function = "!(A & B)"
mode_pin = "CLKB"
level = 0

[dml_dly4]
output = "X"
inputs = ["A"]
function = "A"
mode_pin = "CLK"
level = 1

[dml_inva_ft]
output = "Y"
inputs = ["A"]
function = "!A"
mode_pin = "CLK"
level = 1

[dml_invb_hd]
output = "Y"
inputs = ["A"]
function = "!A"
mode_pin = "CLKB"
level = 0

[dml_dlyhold]
output = "X"
inputs = ["A"]
function = "A"
mode_pin = "CLK"
level = 1
