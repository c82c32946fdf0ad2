"""The bench of dml_line16's dynamic entry (benches/design/line_entry_tt.sp) judges its own runs: `make benches`
runs it as committed, and here the old headless entry must fail it."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "design" / "line_entry_tt.sp"
HEADED = "x1 n1 a clkb vdd 0 dml_invb_hd\n"
# the entry before the second ring: a headless Type-B gate on the port (design review R8)
HEADLESS = "x1 n1 a a clkb vdd 0 dml_nand2b\n"


def run(deck, name):
    """benches/run.sh on deck in build/benches/design/<name>, whose relative includes reach build/extracted."""
    folder = ROOT / "build" / "benches" / "design" / name
    done = subprocess.run(["bash", "benches/run.sh", str(deck), str(folder)], cwd=ROOT, capture_output=True, text=True)
    log = folder / "ngspice.log"
    return done.returncode, log.read_text() if log.is_file() else done.stderr


def test_headless_entry_fails_the_bench(tmp_path):
    text = BENCH.read_text()
    assert HEADED in text, "the bench no longer has the headed entry it replaces"
    deck = tmp_path / "line_entry_tt.sp"
    deck.write_text(text.replace(HEADED, HEADLESS))
    status, log = run(deck, "line_entry_headless")
    assert status == 1
    assert "entry check failed: a node is off its precharge level at 4.9n" in log
    assert "entry check failed: precharge current with A low" in log

