# Test case written for tests/test_block.py: a line with no stages
name = "empty"
