"""What the simulator tests share: the kit's files, plain ngspice decks from templates, synthetic waves, and
Liberty table entries to hold them against."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.char import measure  # noqa: E402

MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
FAILED = re.compile(r"(?im)^.*(\berror\b|\bfailed\b|timestep too small|singular matrix|aborted).*$")


def workers():
    """How many runs a test starts at once: one inside a pytest-xdist worker, whose siblings hold the other
    cores, else two."""
    return 1 if os.environ.get("PYTEST_XDIST_WORKER") else 2


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root)


def simulate(folder, template, values, measures):
    """Fills in the deck template (a path), runs it in its own folder and gives the named results."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    root = kit()
    name = Path(template).name
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{root / OSDI}'\n")
    deck = Template(Path(template).read_text()).substitute(values, models=root / MODELS)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = FAILED.search(log)
    assert done.returncode == 0 and not failed, f"{name} in {folder}: {failed[0] if failed else done.returncode}"
    results = {}
    for measured in measures:
        found = re.findall(rf"(?im)^{measured}\s*=\s*(\S+)", log)
        assert len(found) == 1, f"{name} in {folder}: {measured} printed {len(found)} times"
        results[measured] = float(found[0])
    return results


def sampled(pieces, end, step=1e-12):
    """A wave from piecewise-linear columns, each a list of (time, value) corners, sampled every step."""
    count = round(end / step)
    time = [at * step for at in range(count + 1)]
    columns = {}
    for name, corners in pieces.items():
        times, values = zip(*corners)
        columns[name] = [measure.value_at(list(times), list(values), min(max(at, times[0]), times[-1])) for at in time]
    return measure.Wave(time, columns)


def table_entry(table, slew, load, what):
    """The value of a parsed Liberty table at the index point (slew ns, load pF), which must be an entry."""
    slews = [value for row in table.get_array("index_1") for value in row]
    loads = [value for row in table.get_array("index_2") for value in row]
    rows = [at for at, value in enumerate(slews) if value == pytest.approx(slew, abs=1e-9)]
    columns = [at for at, value in enumerate(loads) if value == pytest.approx(load, abs=1e-9)]
    assert len(rows) == 1 and len(columns) == 1, f"{what}: no single entry at {slew} ns, {load} pF"
    return table.get_array("values")[rows[0]][columns[0]]
