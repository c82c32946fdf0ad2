# The three-stage line of line3.v, entry first
[[stage]]
cell = "dml_nand2b"
inputs = ["A", "B"]

[[stage]]
cell = "dml_nor2a"
inputs = ["A", "B"]

[[stage]]
cell = "dml_dly4"
inputs = ["A"]
