# Cell descriptions without dml_dlyhold, for tests/test_hold.py

[dml_dly4]
output = "X"
inputs = ["A"]
function = "A"
mode_pin = "CLK"
level = 1
kit_neighbour = ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1"]
