# sg13g2_dlygate4sd1_1 checked as if it were our hold-fix cell, for tests/test_hold_second.py.
# Its faster edge lies about 23 % below sd2_1's, so the check must fail.

[sg13g2_dlygate4sd1_1]
output = "X"
inputs = ["A"]
function = "A"
kit_neighbour = ["sg13g2_dlygate4sd3_1", "sg13g2_dlygate4sd2_1"]
