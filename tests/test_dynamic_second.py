"""Second simulations of the dynamic-mode figures, by plain ngspice decks under tests/cases/dynamic/second.

They run on the built netlists of dml_dly4, dml_inva_ft and dml_pdly2 at tt with a 1 ps step, and are held to
the figures that cotter/dynamic wrote into build/dynamic with its own 5 ps step.
"""

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.char import setup  # noqa: E402
from cotter.dynamic.setup import read_plan  # noqa: E402
import spicetools  # noqa: E402

DECKS = ROOT / "tests" / "cases" / "dynamic" / "second"
BUILT = ROOT / "build" / "dynamic" / "dml_dly4.json"
NETLIST = ROOT / "build" / "extracted" / "dml_dly4.spice"
FOOTED_BUILT = ROOT / "build" / "dynamic" / "dml_inva_ft.json"
FOOTED_NETLIST = ROOT / "build" / "extracted" / "dml_inva_ft.spice"
LIBERTY = ROOT / "build" / "lib" / "dml_typ_1p20V_25C.lib"
BENCH = ROOT / "benches" / "signoff" / "dynamic_dly4.sp"
PLAN = read_plan(ROOT / "rules" / "dynamic.toml")
CORNER = "tt"

# Tolerances against the 1 ps decks. cotter/dynamic's 5 ps step gave, on the built cell,
# evaluate 108.2 ps against the deck's 108.1 ps and precharge 310.5 ps against 310.5 ps.
# A delay from the clock's edge would be 500 ps longer, the static rising edge 580 ps longer,
# and a doubled or halved figure 50 % off.
EVALUATE_PS = 2.0
PRECHARGE_SHARE = 0.02
# Energy: the supply charge over a cycle and the sources' charge on their rising edges. The
# shares are 7 to 78 fJ apart from each other, so a share counted twice or on the falling
# edge (where the source takes its charge back) is far outside 2 %.
ENERGY_SHARE = 0.02
# The mode pin's share on a held cycle against the hand figure C_CLK x VDD^2 from the Liberty
# (5.27 fF x 1.44 V^2 = 7.59 fJ); the deck gives 7.59 fJ.
HAND_SHARE = 0.03
# dml_inva_ft's evaluate delay from CLK within 2 ps or 3 %, whichever is larger. The 5 ps step
# gave 78.8 ps against the deck's 78.7 ps at tt. A delay from A's edge would be 1 ns longer,
# CLK's falling edge gives no fall of Y at all, and a doubled or halved figure is 50 % off.
FOOTED_EVALUATE_PS = 2.0
FOOTED_EVALUATE_SHARE = 0.03


def simulate(folder, name, values, measures):
    return spicetools.simulate(folder, DECKS / name, values, measures)


@pytest.fixture(scope="module")
def built():
    assert BUILT.is_file(), f"{BUILT} is missing; run make datasheets"
    return json.loads(BUILT.read_text())


def deck_values(built, netlist):
    with open(ROOT / "signoff" / "dml.limits.toml", "rb") as file:
        entry = [corner for corner in tomllib.load(file)["corner"] if corner["name"] == CORNER][0]
    rules = setup.read_setup(ROOT / "rules" / "char.toml")
    ramp = rules.slews[rules.reference_slew] * 100 / (rules.slew_upper_pct - rules.slew_lower_pct)
    return {"corner": CORNER, "section": "mos_tt", "temp": f"{entry['temp']:g}", "vdd": f"{entry['vdd']:g}",
            "netlist": netlist, "ramp": f"{ramp:.9g}", "load": f"{built['load_pf']:g}"}


@pytest.fixture(scope="module")
def values(built):
    return deck_values(built, NETLIST) | {"launch": f"{PLAN.launch:g}"}


@pytest.fixture(scope="module")
def cycle(tmp_path_factory, values):
    measures = ["evaluate", "clock_fall", "back_n1", "back_n2", "back_n3", "back_x", "q_vdd_switched", "q_clk_switched",
                "q_a_switched", "q_vdd_held", "q_clk_held"]
    return simulate(tmp_path_factory.mktemp("cycle") / "run", "cycle_dly4.sp", values, measures)


def figures(built):
    return built["corners"][CORNER]["inputs"]["A"]


def test_evaluate_delay_matches_the_deck(built, cycle):
    assert figures(built)["evaluate"] * 1e12 == pytest.approx(cycle["evaluate"] * 1e12, abs=EVALUATE_PS)


def test_precharge_time_matches_the_deck(built, cycle):
    found = figures(built)
    last = max(cycle[f"back_{node}"] for node in ("n1", "n2", "n3", "x"))
    assert found["precharge"] == pytest.approx(last - cycle["clock_fall"], rel=PRECHARGE_SHARE, abs=0)
    slowest = max(("n1", "n2", "n3", "x"), key=lambda node: cycle[f"back_{node}"])
    assert found["precharge_node"] in (f"v(xdut.{slowest})", f"v({slowest.upper()})")


# each share of the energy per cycle, and the deck's charge that gives it
ENERGY_CASES = [("switched", "supply", "q_vdd_switched"), ("switched", "mode", "q_clk_switched"),
                pytest.param("switched", "input", "q_a_switched", marks=pytest.mark.xfail(
                    strict=True, reason="miss:dynamic:input_energy_window, the deck leaves out A's charge while it is held high")),
                ("held", "supply", "q_vdd_held"), ("held", "mode", "q_clk_held")]


@pytest.mark.parametrize("name, share, charge", ENERGY_CASES)
def test_energy_per_cycle_matches_the_deck(built, cycle, name, share, charge):
    vdd = built["corners"][CORNER]["vdd"]
    found = figures(built)["energy"][name][share]
    assert found == pytest.approx(-cycle[charge] * vdd, rel=ENERGY_SHARE, abs=0), f"{name} {share}"


def test_mode_pin_energy_against_its_capacitance(built):
    text = LIBERTY.read_text()
    cell = text[text.index("cell (dml_dly4)"):]
    capacitance = float(re.search(r"pin \(CLK\) \{[^}]*?\bcapacitance : (\S+);", cell)[1]) * 1e-12
    vdd = built["corners"][CORNER]["vdd"]
    assert figures(built)["energy"]["held"]["mode"] == pytest.approx(capacitance * vdd ** 2, rel=HAND_SHARE, abs=0)


def test_input_requirement_between_a_failing_and_a_passing_launch(tmp_path, built, values):
    """At the requirement less two search steps the deck's VDD charge exceeds the late launch's by more than
    the fight share of C_load x VDD; one step after the requirement it stays within it."""
    found = figures(built)["requirement"]
    step = built["search"]["resolution_ns"]
    vdd = built["corners"][CORNER]["vdd"]
    allowed = PLAN.fight_share * built["load_pf"] * 1e-12 * vdd
    charge = {}
    for name, launch in (("late", PLAN.launch), ("early", found - 2 * step), ("after", found + step)):
        run = simulate(tmp_path / name, "launch_dly4.sp", values | {"launch": f"{launch:.6g}"}, ["q_vdd"])
        charge[name] = -run["q_vdd"]
    assert charge["early"] - charge["late"] > allowed
    assert charge["after"] - charge["late"] <= allowed


def test_signoff_bench_launches_after_the_requirement(built):
    """signoff's bench dynamic_dly4 must launch A no earlier than the requirement, or it measures a fight."""
    offset = re.search(r"(?m)^\.param offset = (\d+(?:\.\d+)?)p\s*$", BENCH.read_text())
    assert offset, f"{BENCH}: no .param offset = ...p line"
    for corner, entry in built["corners"].items():
        assert float(offset[1]) * 1e-3 >= entry["inputs"]["A"]["requirement"] + built["search"]["resolution_ns"], corner


# dml_inva_ft, a footed cell: A is set before CLK rises

@pytest.fixture(scope="module")
def footed_built():
    assert FOOTED_BUILT.is_file(), f"{FOOTED_BUILT} is missing; run make datasheets"
    return json.loads(FOOTED_BUILT.read_text())


@pytest.fixture(scope="module")
def footed_cycle(tmp_path_factory, footed_built):
    values = deck_values(footed_built, FOOTED_NETLIST) | {"setup": f"{footed_built['setup_ns']:g}"}
    measures = ["evaluate", "from_input", "clock_fall", "back_y"]
    return simulate(tmp_path_factory.mktemp("footed") / "run", "cycle_inva_ft.sp", values, measures)


def test_footed_evaluate_delay_from_the_clock_matches_the_deck(footed_built, footed_cycle):
    found = footed_built["corners"][CORNER]["inputs"]["A"]["evaluate"]
    assert footed_cycle["from_input"] - footed_cycle["evaluate"] == pytest.approx(footed_built["setup_ns"] * 1e-9, abs=1e-12)
    assert found * 1e12 == pytest.approx(footed_cycle["evaluate"] * 1e12, rel=FOOTED_EVALUATE_SHARE, abs=FOOTED_EVALUATE_PS)


def test_footed_precharge_time_matches_the_deck(footed_built, footed_cycle):
    found = footed_built["corners"][CORNER]["inputs"]["A"]
    assert found["precharge"] == pytest.approx(footed_cycle["back_y"] - footed_cycle["clock_fall"], rel=PRECHARGE_SHARE, abs=0)


def test_footed_late_input_delay_matches_the_deck(tmp_path, footed_built):
    """A rising after CLK, the one late edge dml_inva_ft takes: A to Y, not CLK to Y, which would be 500 ps longer.
    On this release cotter/dynamic gave 85.9 ps and the deck 86.0 ps at tt."""
    values = deck_values(footed_built, FOOTED_NETLIST) | {"launch": f"{footed_built['launch_ns']:g}"}
    found = footed_built["corners"][CORNER]["inputs"]["A"]["late_evaluate"]
    deck = simulate(tmp_path / "run", "late_inva_ft.sp", values, ["late"])
    assert found * 1e12 == pytest.approx(deck["late"] * 1e12, rel=FOOTED_EVALUATE_SHARE, abs=FOOTED_EVALUATE_PS)

# The held precharge of dml_inva_ft against benches/design/foot_recovery.sp, written apart from cotter/dynamic.
# On this release the deck and cotter/dynamic both gave 0.205 and 0.303 nA. The limit is about
# 0.94 nA, and a current taken 100 ns into the hold instead reads twice as high.
HOLD_SHARE = 0.05


def test_footed_held_precharge_currents_match_the_bench(footed_built):
    folder = ROOT / "build" / "benches" / "design" / "foot_recovery_test"
    done = subprocess.run(["bash", "benches/run.sh", "benches/design/foot_recovery.sp", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    results = {line.split()[0]: float(line.split()[2]) for line in (folder / "results").read_text().splitlines()}
    found = footed_built["corners"][CORNER]["inputs"]["A"]["hold_currents"]
    assert footed_built["hold_ns"] == 200
    assert found["rest"] == pytest.approx(-results["rest_200ns"], rel=HOLD_SHARE, abs=0)
    assert found["set"] == pytest.approx(-results["set_200ns"], rel=HOLD_SHARE, abs=0)


# dml_pdly2: one select state's evaluate delay and one select change, against plain decks at tt with a 1 ps step

SELECT_BUILT = ROOT / "build" / "dynamic" / "dml_pdly2.json"
SELECT_NETLIST = ROOT / "build" / "extracted" / "dml_pdly2.spice"
# S1 = 1, S0 = 0 picks the third tap. The neighbouring states lie one stage pair (about 12 %) away, so a
# state read with S1 and S0 swapped (S1 = 0, S0 = 1), a doubled or halved delay, and a delay from the clock
# (500 ps longer) are all far outside 2 ps or 2 %, whichever is larger. The decks start their evaluation
# from the DC point after a shorter precharge than cotter/dynamic's 5 ns, which gives the same state.
STATE = {"S1": 1, "S0": 0}
SELECT_EVALUATE_PS = 2.0
SELECT_EVALUATE_SHARE = 0.02


@pytest.fixture(scope="module")
def select_built():
    assert SELECT_BUILT.is_file(), f"{SELECT_BUILT} is missing; run make datasheets"
    assert SELECT_NETLIST.is_file(), f"{SELECT_NETLIST} is missing; run make extract"
    return json.loads(SELECT_BUILT.read_text())


def select_values(select_built):
    return deck_values(select_built, SELECT_NETLIST)


def state_figures(select_built, levels):
    found = [state for state in select_built["corners"][CORNER]["states"].values() if state["levels"] == levels]
    assert len(found) == 1, f"{SELECT_BUILT}: {len(found)} states with {levels}"
    return found[0]["inputs"]["A"]


def test_select_state_evaluate_delay_matches_the_deck(tmp_path, select_built):
    values = select_values(select_built) | {"launch": f"{select_built['launch_ns']:g}", "s1": STATE["S1"], "s0": STATE["S0"]}
    deck = simulate(tmp_path / "run", "evaluate_pdly2.sp", values, ["evaluate"])
    found = state_figures(select_built, STATE)["evaluate"]
    assert found * 1e12 == pytest.approx(deck["evaluate"] * 1e12, rel=SELECT_EVALUATE_SHARE, abs=SELECT_EVALUATE_PS)


def select_change(select_built):
    """The change of S1 from S1 S0 = 00 to 10, as cotter/dynamic reported it at tt."""
    window = select_built["corners"][CORNER]["select_window"]
    found = [entry for entry in window["transitions"] if entry["pin"] == "S1" and entry["from_levels"] == {"S1": 0, "S0": 0}]
    assert len(found) == 1, f"{SELECT_BUILT}: {len(found)} changes of S1 from 00"
    assert found[0]["to_levels"] == STATE
    return found[0]


def change_values(select_built, at):
    return select_values(select_built) | {"at": f"{at:.6g}", "s1a": 0, "s1b": 1, "s0a": 0, "s0b": 0}


def test_select_window_at_one_change_against_the_deck(tmp_path, select_built):
    """With A held high, X must stay within the rail band for the change one search step before the reported latest
    passing time, and one step after it X must leave the band, unless the search found no disturbance at all, in
    which case the reported time is the search's bracket end and X stays in the band past it too."""
    change = select_change(select_built)
    step = select_built["select"]["resolution_ns"]
    vdd = select_built["corners"][CORNER]["vdd"]
    band = (1 - select_built["rail_pct"] / 100) * vdd
    lowest = {}
    for name, at in (("before", change["latest"] - step), ("after", change["latest"] + step)):
        lowest[name] = simulate(tmp_path / name, "select_held_pdly2.sp", change_values(select_built, at), ["lowest"])["lowest"]
    assert lowest["before"] >= band
    if change["undisturbed"]:
        assert change["latest"] == pytest.approx(PLAN.select.search_to, abs=1e-12)
        assert lowest["after"] >= band
    else:
        assert lowest["after"] < band


def test_select_change_gives_the_new_state_delay_in_the_deck(tmp_path, select_built):
    """At the reported latest change, with A launched at its requirement, X follows with S1 S0 = 10's delay."""
    change = select_change(select_built)
    requirement = select_built["corners"][CORNER]["requirement"]
    values = change_values(select_built, change["latest"]) | {"launch": f"{change['confirm_launch_ns']:.6g}"}
    assert change["confirm_launch_ns"] == pytest.approx(requirement["requirement"], abs=1e-12)
    deck = simulate(tmp_path / "run", "select_launch_pdly2.sp", values, ["evaluate"])
    shift = requirement["requirement_evaluate"] - requirement["launch_evaluate"]
    expected = state_figures(select_built, STATE)["evaluate"] + shift
    assert deck["evaluate"] * 1e12 == pytest.approx(expected * 1e12, rel=SELECT_EVALUATE_SHARE, abs=SELECT_EVALUATE_PS)
    assert change["confirm_evaluate"] * 1e12 == pytest.approx(deck["evaluate"] * 1e12, rel=SELECT_EVALUATE_SHARE,
                                                              abs=SELECT_EVALUATE_PS)
