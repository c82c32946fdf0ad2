"""Second checks of cotter/hold: a plain ngspice deck on a kit delay cell, and our cell against the built Liberty.

The kit delay cells are extracted afresh here, as tests/test_char_kit.py does. dml_dlyhold is taken
from build/, so its test runs after make.
"""

import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter import hold  # noqa: E402
from cotter.char import setup  # noqa: E402
import spicetools  # noqa: E402

CASES = ROOT / "tests" / "cases" / "hold"
DECK = CASES / "second" / "dlygate.sp"
KITS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
DECK_CELL = "sg13g2_dlygate4sd2_1"
CELL = "dml_dlyhold"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LEF = ROOT / "build" / "lef" / f"{CELL}.lef"
LIBERTY = ROOT / "build" / "lib" / "dml_typ_1p20V_25C.lib"
CORNER = "tt"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss"}
WORKERS = spicetools.workers()

# Delays against the 1 ps deck. cotter/char's 20 ps step gave 231.6 and 255.0 ps on sd2_1,
# the deck 231.5 and 255.2 ps. The two edges lie 23 ps apart, so swapped edges are far outside
# 2 ps, and a doubled or halved delay is more than 100 ps off.
DELAY_PS = 2.0
# Internal energy of each edge and its mean, against the deck's per-edge windows and its whole
# cycle. The 20 ps step gave 13.55 and 16.37 fJ against the deck's 13.60 and 16.39 fJ (0.4 %).
# The edges lie 19 % apart, so 2 % catches swapped edges, a doubled figure and the load's
# C VDD^2 on the wrong edge (16.6 fJ).
ENERGY_SHARE = 0.02
# Our cell is measured by the same engine as the Liberty, at the same point.
LIBERTY_SHARE = 0.01


def corner():
    with open(ROOT / "signoff" / "dml.limits.toml", "rb") as file:
        found = [entry for entry in tomllib.load(file)["corner"] if entry["name"] == CORNER]
    assert len(found) == 1, f"{len(found)} corners named {CORNER}"
    return found[0]


def reference_point():
    rules = setup.read_setup(ROOT / "rules" / "char.toml")
    return hold.reference_point(rules, setup.reference_load(rules, setup.kit_pin_capacitance(setup.kit_liberty())))


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    (folder / "signoff").mkdir()
    (folder / "signoff" / "kit.toml").write_text('kind = "cells"\nkit = "ihp-sg13g2"\n[library]\ncells = []\n')
    done = subprocess.run(["signoff", "extract", "signoff/kit.toml", *KITS], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "build" / "extracted"


def run_hold(folder, extracted, netlists=None):
    """python -m cotter.hold on sd1_1 as if it were our cell, with sd2_1 and sd3_1 beside it."""
    lef = spicetools.kit() / hold.KIT_LEF
    out = folder / "hold.json"
    # sd1_1 stands for our cell, so its max_capacitance comes from the kit's typical Liberty
    command = [sys.executable, "-m", "cotter.hold", "--cell", KITS[0], "--out", str(out), "--work", str(folder / "run"),
               "--lib", str(setup.kit_liberty()),
               "--jobs", str(WORKERS), "--describe", str(CASES / "kit_as_cell.toml"), "--netlist", str(extracted / "{cell}.spice"),
               "--kit-netlist", str((netlists or extracted) / "{cell}.spice"), "--lef", str(lef)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done, json.loads(out.read_text()) if out.exists() else None


@pytest.fixture(scope="module")
def checked(tmp_path_factory, extracted):
    return run_hold(tmp_path_factory.mktemp("hold"), extracted)


@pytest.fixture(scope="module")
def deck(tmp_path_factory, extracted):
    netlist = extracted / f"{DECK_CELL}.spice"
    ports = [line.split()[2:] for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert ports == [["X", "A", "VDD", "VSS"]], f"{netlist}: ports {ports}, the deck assumes X A VDD VSS"
    entry = corner()
    rules = setup.read_setup(ROOT / "rules" / "char.toml")
    slew, load = reference_point()
    values = {"cell": DECK_CELL, "corner": CORNER, "section": SECTIONS[entry["process"]], "temp": f"{entry['temp']:g}",
              "vdd": f"{entry['vdd']:g}", "netlist": netlist, "load": f"{load:g}",
              "ramp": f"{slew * 100 / (rules.slew_upper_pct - rules.slew_lower_pct):.9g}"}
    names = ["rise", "fall", "x_high", "x_low", "energy_rise", "energy_fall", "energy_cycle"]
    return spicetools.simulate(tmp_path_factory.mktemp("deck") / "run", DECK, values, names)


def test_kit_cell_too_fast_for_its_neighbour_fails(checked):
    done, found = checked
    assert done.returncode == 1, done.stdout + done.stderr
    assert found["verdict"] == "fail" and found["nearest"] == "sg13g2_dlygate4sd2_1"
    assert "more than 10 % faster" in found["why"]
    assert found["cells"][KITS[0]]["faster"]["edge"] == "rise"
    assert f"{KITS[0]}: fail" in done.stdout


def test_deck_settles_on_both_rails(deck):
    vdd = corner()["vdd"]
    assert deck["x_high"] == pytest.approx(vdd, abs=0.001 * vdd)
    assert deck["x_low"] == pytest.approx(0, abs=0.001 * vdd)


def test_delays_match_the_deck(checked, deck):
    found = checked[1]["cells"][DECK_CELL]
    for edge in ("rise", "fall"):
        assert found["delay_ns"][edge] * 1e3 == pytest.approx(deck[edge] * 1e12, abs=DELAY_PS), edge
    faster = min(("rise", "fall"), key=lambda edge: deck[edge])
    assert found["faster"] == {"edge": faster, "delay_ns": found["delay_ns"][faster]}


def test_internal_energy_matches_the_deck(checked, deck):
    """cotter/char takes each edge's energy over its own half window, less the current at the
    window's end held over it, and takes the load's C VDD^2 out of the rise. Their mean is half
    the cycle's energy less C VDD^2, which is the deck's energy_cycle, the leakage over the
    cycle aside (under 0.01 fJ)."""
    found = checked[1]["cells"][DECK_CELL]["internal_energy_pj"]
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx(deck[f"energy_{edge}"] * 1e12, rel=ENERGY_SHARE, abs=0), edge
    assert found["mean"] == pytest.approx(deck["energy_cycle"] * 1e12, rel=ENERGY_SHARE, abs=0)


def test_failed_run_fails(tmp_path, extracted):
    broken = tmp_path / "broken"
    broken.mkdir()
    for name in KITS:
        text = (extracted / f"{name}.spice").read_text()
        (broken / f"{name}.spice").write_text(text.replace("sg13_lv_nmos", "sg13_lv_nmos_none") if name == DECK_CELL else text)
    done, found = run_hold(tmp_path, extracted, broken)
    assert done.returncode == 2, done.stdout + done.stderr
    assert found is None
    assert all(word in done.stderr for word in (DECK_CELL, "ngspice failed", "run folder")), done.stderr


# dml_dlyhold against the built Liberty

def liberty_entry(cell, kind, slew, load):
    """The entry of table kind (cell_rise, rise_power, ...) of arc A to X at (slew, load)."""
    pins = [pin for pin in cell.get_groups("pin") if pin.args == ["X"]]
    assert len(pins) == 1, "no single pin X"
    group = "timing" if kind.startswith("cell_") else "internal_power"
    arcs = [arc for arc in pins[0].get_groups(group) if arc["related_pin"].value == "A"]
    assert len(arcs) == 1, f"{len(arcs)} {group} groups for A"
    tables = arcs[0].get_groups(kind)
    assert len(tables) == 1, f"{len(tables)} {kind} tables"
    return spicetools.table_entry(tables[0], slew, load, kind)


def test_our_cell_matches_the_built_liberty(tmp_path):
    for path in (NETLIST, LEF, LIBERTY):
        assert path.is_file(), f"{path} is missing; run make"
    rules = setup.read_setup(ROOT / "rules" / "char.toml")
    found = [entry for entry in setup.read_corners(ROOT / "signoff" / "dml.limits.toml") if entry.name == CORNER]
    cells = setup.read_cells(ROOT / "rules" / "dml_cells.toml", [CELL], NETLIST, LEF)
    slew, load = reference_point()
    (figures,) = hold.measure(cells, found[0], rules, slew, load, tmp_path / "run", WORKERS)

    library = parse_liberty(LIBERTY.read_text())
    (cell,) = [group for group in library.get_groups("cell") if group.args == [CELL]]
    for edge in ("rise", "fall"):
        assert figures.delay[edge] == pytest.approx(liberty_entry(cell, f"cell_{edge}", slew, load), rel=LIBERTY_SHARE, abs=0), edge
        assert figures.energy[edge] == pytest.approx(liberty_entry(cell, f"{edge}_power", slew, load), rel=LIBERTY_SHARE, abs=0), edge
    assert figures.area == pytest.approx(float(cell["area"]), rel=1e-6)


@pytest.mark.xfail(strict=True, reason="miss:hold:load_band, the match with sg13g2_dlygate4sd2_1 holds from 11.5 to 18.2 fF only")
def test_the_match_holds_along_the_load_index():
    report = ROOT / "build" / "hold" / f"{CELL}.json"
    assert report.is_file(), f"{report} is missing; run make datasheets"
    row = json.loads(report.read_text())["load_row"]
    assert len(row) == 7
    outside = [f"{point['load_pf'] * 1000:.1f} fF ({point['below_neighbour_pct']:+.1f} %)" for point in row if not point["inside"]]
    assert not outside, f"outside the band at {', '.join(outside)}"
