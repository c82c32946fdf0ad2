# dml_pdly2 of make_liberty.py (select), as rules/dml_cells.toml describes it

[dml_pdly2]
output = "X"
inputs = ["A", "S0", "S1"]
function = "A"
mode_pin = "CLK"
level = 1
when = ["S1", "S0"]
