"""Tests of layout/devices.py: the kit location and the reading of Magic's output."""

import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "layout/devices.py"
CELL = "dml_nor2a"
RUN_SECONDS = 300

STRIPS = ("dml_nor2a_n", "dml_nor2a_p")
LINES = tomllib.loads((ROOT / "tests/cases/devices/magic_lines.toml").read_text())


@pytest.fixture(scope="module")
def devices():
    if not DEVICES.is_file():
        pytest.fail(f"{DEVICES} is missing")
    spec = importlib.util.spec_from_file_location("devices", DEVICES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def strips(devices):
    _, parts = devices.read_cdl(ROOT / f"cdl/{CELL}.cdl", CELL)
    return [devices.Strip(STRIPS[0], (parts["MN0"], parts["MN1"])),
            devices.Strip(STRIPS[1], (parts["MP0"], parts["MP1"], parts["MP2"]))]


@pytest.fixture
def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return root


def without_pdk_root():
    return {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}


def draw_cell(tmp_path, environment):
    output = tmp_path / f"{CELL}.gds"
    done = subprocess.run([sys.executable, str(ROOT / f"layout/{CELL}.py"), "-o", str(output),
                           "--work", str(tmp_path / "work")],
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=RUN_SECONDS)
    return done, output


# Kit location

def test_import_without_pdk_root():
    command = [sys.executable, "-c", f"import sys; sys.path.insert(0, {str(DEVICES.parent)!r}); import devices"]
    done = subprocess.run(command, env=without_pdk_root(), capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr


def test_pdk_root_unset_is_an_error(tmp_path):
    done, output = draw_cell(tmp_path, without_pdk_root())
    assert done.returncode != 0, "the cell was drawn without PDK_ROOT"
    assert "PDK_ROOT is not set" in done.stderr, done.stderr
    assert not output.exists()


def test_pdk_root_without_kit_is_an_error(tmp_path):
    environment = without_pdk_root()
    environment["PDK_ROOT"] = str(tmp_path / "empty")
    done, output = draw_cell(tmp_path, environment)
    assert done.returncode != 0
    assert f"{tmp_path / 'empty'}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc not found" in done.stderr, done.stderr
    assert not output.exists()


# Magic runs

def test_clean_magic_run_passes(devices, strips, kit, tmp_path):
    written = devices.draw_strips(strips, tmp_path)
    assert sorted(written) == sorted(STRIPS)
    assert all(path.is_file() for path in written.values())


def test_second_run_starts_afresh(devices, strips, kit, tmp_path):
    devices.draw_strips(strips, tmp_path)
    devices.draw_strips(strips, tmp_path)
    log = (tmp_path / "magic.out").read_text()
    for name in STRIPS:
        assert f"Cell {name} couldn't be read" in log, f"Magic loaded {name}.mag of the earlier run"


def test_magic_missing_is_an_error(devices, strips, kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="magic is not on PATH"):
        devices.draw_strips(strips, tmp_path / "work")


def with_line(devices, monkeypatch, line):
    script = devices.magic_script

    def edited(strips):
        first, rest = script(strips).split("\n", 1)
        return f"{first}\n{line}\n{rest}"

    monkeypatch.setattr(devices, "magic_script", edited)


def test_magic_error_fails_the_build(devices, strips, kit, tmp_path, monkeypatch):
    with_line(devices, monkeypatch, "drc offf")
    with pytest.raises(RuntimeError) as failure:
        devices.draw_strips(strips, tmp_path)

    # Magic exited 0 and wrote every GDS, so only its log shows the fault
    assert "(exit 0, missing [])" in str(failure.value)
    assert "offf isn't a valid drc option" in str(failure.value)
    assert all((tmp_path / f"{name}.gds").is_file() for name in STRIPS)


def test_magic_tcl_error_fails_the_build(devices, strips, kit, tmp_path, monkeypatch):
    with_line(devices, monkeypatch, "no_such_command")
    with pytest.raises(RuntimeError, match='invalid command name "no_such_command"'):
        devices.draw_strips(strips, tmp_path)


# Harmless lines

@pytest.mark.parametrize("case", LINES["clean"])
def test_harmless_lines_pass(devices, strips, case):
    assert devices.magic_faults(case.get("stdout", ""), case.get("stderr", ""), strips) == []


@pytest.mark.parametrize("case", LINES["fault"], ids=[case["line"][:40] for case in LINES["fault"]])
def test_fault_lines_fail(devices, strips, case):
    assert case["line"] in devices.magic_faults(case.get("stdout", ""), case.get("stderr", ""), strips)


# Folded devices

FOLDED = """* folded pull-ups
.SUBCKT folded Y A VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=2
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
.ENDS
"""


def read_folded(devices, tmp_path, text=FOLDED):
    path = tmp_path / "folded.cdl"
    path.write_text(text)
    return devices.read_cdl(path, "folded")[1]


def test_fingers_share_the_width(devices, tmp_path):
    parts = read_folded(devices, tmp_path)
    assert (parts["MP0"].w_um, parts["MP0"].fingers) == (1.12, 2)
    strip = devices.Strip("folded_p", (parts["MP0"], parts["MP1"]))
    assert strip.gates() == ["A", "A", "A"]
    assert strip.size() == (0.56, 0.13)
    assert "w 0.56 l 0.13 nf 3 " in devices.magic_script([strip])


def test_unequal_fingers_fail(devices, tmp_path):
    parts = read_folded(devices, tmp_path, FOLDED.replace("w=560.00n", "w=1.12u"))
    with pytest.raises(ValueError, match="unequal fingers"):
        devices.Strip("folded_p", (parts["MP0"], parts["MP1"])).size()


@pytest.mark.parametrize("count", ["0", "1.5", "two"])
def test_garbled_finger_count_fails(devices, tmp_path, count):
    with pytest.raises(ValueError, match=f"ng={count}, not a whole count"):
        read_folded(devices, tmp_path, FOLDED.replace("ng=2", f"ng={count}"))


def test_multiplier_fails(devices, tmp_path):
    with pytest.raises(ValueError, match="MP0 has m other than 1"):
        read_folded(devices, tmp_path, FOLDED.replace("m=1 w=1.12u", "m=2 w=1.12u"))


def test_gates_out_of_order_fail(devices, tmp_path):
    parts = read_folded(devices, tmp_path, FOLDED.replace("MP1 Y A VDD", "MP1 Y B VDD"))
    strip = devices.Strip("folded_p", (parts["MP0"], parts["MP1"]))
    strip.require_gates("A A B")
    with pytest.raises(ValueError, match=r"differ from \['B', 'A', 'A'\]"):
        strip.require_gates("B A A")
