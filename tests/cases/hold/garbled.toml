# Hold rules cut off in the middle of a table, for tests/test_hold.py
corner = "tt"

[limit
below_pct = 10
