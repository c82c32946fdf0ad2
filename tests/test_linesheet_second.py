"""Second simulations of the line's datasheet figures, by plain ngspice decks under tests/cases/linesheet/second.

The decks write the line out by hand, take each stage's load from build/line/dml_line16.json and run
with a 2 ps step; cotter/linesheet builds its own decks and runs them with a 5 ps step. They run at tt.
"""

import concurrent.futures
import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.char import setup  # noqa: E402
from cotter.linesheet.setup import read_plan  # noqa: E402
import spicetools  # noqa: E402

DECKS = ROOT / "tests" / "cases" / "linesheet" / "second"
BUILT = ROOT / "build" / "line" / "dml_line16.json"
PLAN = read_plan(ROOT / "rules" / "line_runs.toml")
CORNER = "tt"
# the decks' stages, entry first
STAGES = ["dml_invb_hd", "dml_inva_ft", "dml_nand2b", "dml_nor2a", "dml_dlyhold", "dml_pdly2"] + ["dml_dly4"] * 16
# dml_pdly2's select pins in the decks, which tie both to VDD
SELECT = {"S1": 1, "S0": 1}

# The product's 5 ps step gave, on this release, a precharge of 1501.5 ps and an evaluate delay of
# 1894.2 ps at tt. A factor of 2, or the precharge taken from CLK's rising edge (6 ns earlier), is far
# outside 2 %.
SHARE = 0.02


@pytest.fixture(scope="module")
def built():
    assert BUILT.is_file(), f"{BUILT} is missing; run make line"
    data = json.loads(BUILT.read_text())
    assert [stage["cell"] for stage in data["stages"]] == STAGES, "the decks no longer write the line's stages"
    assert data["select"] == SELECT, "the decks no longer hold the line's select state"
    return data


@pytest.fixture(scope="module")
def runs(tmp_path_factory, built):
    """The precharge deck and the pulse deck at the minimum width and at the widest vanishing width."""
    corner = built["corners"][CORNER]
    with open(ROOT / "signoff" / "dml.limits.toml", "rb") as file:
        entry = [found for found in tomllib.load(file)["corner"] if found["name"] == CORNER][0]
    rules = setup.read_setup(ROOT / "rules" / "char.toml")
    ramp = rules.slews[rules.reference_slew] * 100 / (rules.slew_upper_pct - rules.slew_lower_pct)
    values = {"corner": CORNER, "section": "mos_tt", "temp": f"{entry['temp']:g}", "vdd": f"{entry['vdd']:g}",
              "ramp": f"{ramp:.9g}", "launch": f"{PLAN.launch:g}"}
    values |= {cell.removeprefix("dml_"): ROOT / "build" / "extracted" / f"{cell}.spice" for cell in set(STAGES)}
    values |= {f"c{number}": f"{load * 1000:.6g}e-3" for number, load in enumerate(corner["loads_pf"], 1)}
    rise = corner["transistor"]["rise"]["delay"] * 1e9
    band = corner["band"]
    folder = tmp_path_factory.mktemp("line")
    jobs = {"precharge": ("line_precharge.sp", values, ["evaluate", "clock_fall", "back_n21", "back_n22"])}
    for name in ("min_width", "vanish_width"):
        width = band[name]
        jobs[name] = ("line_pulse.sp", values | {"width": f"{width:.6g}", "stop": f"{1 + rise + 3:.6g}"}, ["peak", "last"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=spicetools.workers()) as pool:
        futures = {name: pool.submit(spicetools.simulate, folder / name, DECKS / deck, found, measures)
                   for name, (deck, found, measures) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_precharge_phase_matches_the_deck(built, runs):
    found = built["corners"][CORNER]["precharge"]
    deck = runs["precharge"]
    assert found["precharge_node"] == "v(n22)"
    assert deck["back_n21"] < deck["back_n22"]
    assert found["precharge"] == pytest.approx(deck["back_n22"] - deck["clock_fall"], rel=SHARE, abs=0)


def test_dynamic_evaluate_delay_matches_the_deck(built, runs):
    found = built["corners"][CORNER]["precharge"]["evaluate"]
    assert found == pytest.approx(runs["precharge"]["evaluate"], rel=SHARE, abs=0)


def test_minimum_width_reaches_the_rail_and_the_vanishing_width_does_not_leave_ground(built, runs):
    vdd = built["corners"][CORNER]["vdd"]
    share = built["rail_pct"] / 100
    assert runs["min_width"]["peak"] >= (1 - share) * vdd
    assert runs["vanish_width"]["peak"] <= share * vdd
    assert max(runs["min_width"]["last"], runs["vanish_width"]["last"]) <= share * vdd
