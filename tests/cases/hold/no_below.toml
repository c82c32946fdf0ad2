# Hold rules without the limit's size, for tests/test_hold.py
corner = "tt"

[limit]
reason = "a limit without its size"
