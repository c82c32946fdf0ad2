# dml_dlyhold with an empty kit_neighbour list, for tests/test_hold.py

[dml_dlyhold]
output = "X"
inputs = ["A"]
function = "A"
mode_pin = "CLK"
level = 1
kit_neighbour = []
