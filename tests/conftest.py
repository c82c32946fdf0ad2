"""Test order for parallel runs. pytest-xdist's loadscope hands out the modules with the most tests first, which
leaves the few long second simulations to the end; here they go first, so that the short modules fill the other
workers beside them."""

from pathlib import Path

import pytest

# the modules with long simulations, longest first
FIRST = ["test_linesheet_second.py", "test_char_second.py", "test_dynamic_second.py", "test_hold_second.py",
         "test_line_entry.py"]


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_make_scheduler(config, log):
    from xdist.scheduler import LoadScopeScheduling

    class LongFirst(LoadScopeScheduling):
        def _assign_work_unit(self, node):
            for name in reversed(FIRST):
                for scope in [scope for scope in self.workqueue if Path(scope).name == name]:
                    self.workqueue.move_to_end(scope, last=False)
            super()._assign_work_unit(node)

    if config.getoption("dist") == "loadscope":
        return LongFirst(config, log)
    return None
