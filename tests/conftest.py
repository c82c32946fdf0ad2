"""Test order for parallel runs: the modules with long simulations start first, so that the short tests
fill the other workers beside them."""

FIRST = ["test_linesheet_second.py", "test_char_second.py", "test_dynamic_second.py", "test_hold_second.py"]


def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: FIRST.index(item.path.name) if item.path.name in FIRST else len(FIRST))
