"""Tests of cotter/char on synthetic waveforms and made-up inputs; no simulator is needed."""

import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.char import flow, liberty, measure, runs, setup, spice  # noqa: E402
from cotter.char.errors import CharError  # noqa: E402
from cotter.char.logic import Function, when  # noqa: E402
from spicetools import sampled  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "cases" / "char"))
import made_up  # noqa: E402

VDD = 1.2
NS = 1e-9
THRESHOLDS = (20, 50, 80)
RULES = setup.read_setup(ROOT / "rules" / "char.toml")
CORNER = setup.Corner("tt", "tt", VDD, 25.0)


def falling_output(settle_at, start=0.3 * NS, end=1 * NS):
    """Input rises over 0.1 to 0.2 ns; output falls linearly from start and reaches 10 % of VDD at settle_at."""
    finish = start + (settle_at - start) / 0.9
    return sampled({"v(a)": [(0, 0), (0.1 * NS, 0), (0.2 * NS, VDD), (2 * NS, VDD)],
                    "v(y)": [(0, VDD), (start, VDD), (finish, 0), (3 * NS, 0)]}, end), finish


# Delay and slew

def test_delay_and_slew_of_a_linear_fall():
    wave, finish = falling_output(0.8 * NS)
    found = measure.edge(wave, "v(a)", "v(y)", 0, 1 * NS, VDD, True, False, THRESHOLDS, "case")
    start = 0.3 * NS
    assert found.delay == pytest.approx(start + 0.5 * (finish - start) - 0.15 * NS, abs=1e-15)
    assert found.slew == pytest.approx(0.6 * (finish - start), abs=1e-15)
    assert found.energy is None


def test_settled_just_inside_and_just_past_the_share():
    wave = measure.Wave([0, 1 * NS], {"v(y)": [0.0, 0.0]})
    share = RULES.settled_pct / 100
    inside = measure.Wave([0, 1 * NS], {"v(y)": [0.0, share * VDD * 0.999]})
    measure.require_settled(inside, "v(y)", 0, VDD, 1 * NS, share, "case")
    measure.require_settled(wave, "v(y)", 0, VDD, 1 * NS, share, "case")
    past = measure.Wave([0, 1 * NS], {"v(y)": [VDD, VDD * (1 - share * 1.001)]})
    with pytest.raises(CharError, match="not within 1%"):
        measure.require_settled(past, "v(y)", 1, VDD, 1 * NS, share, "case")


def test_crossing_after_the_half_fails():
    wave, _ = falling_output(1.8 * NS, end=2 * NS)
    with pytest.raises(CharError, match="never passes"):
        measure.edge(wave, "v(a)", "v(y)", 0, 0.5 * NS, VDD, True, False, THRESHOLDS, "case")


def test_output_that_never_crosses_fails():
    wave = sampled({"v(a)": [(0, 0), (0.1 * NS, 0), (0.2 * NS, VDD), (1 * NS, VDD)],
                    "v(y)": [(0, VDD), (1 * NS, 0.6 * VDD + 0.01)]}, 1 * NS)
    with pytest.raises(CharError, match="v\\(y\\) never passes"):
        measure.edge(wave, "v(a)", "v(y)", 0, 1 * NS, VDD, True, False, THRESHOLDS, "case")


def test_swapped_edge_is_measured_with_its_own_sense():
    wave, finish = falling_output(0.8 * NS)
    found = measure.edge(wave, "v(a)", "v(y)", 0, 1 * NS, VDD, True, False, THRESHOLDS, "case")
    assert found.delay == pytest.approx(0.3 * NS + 0.5 * (finish - 0.3 * NS) - 0.15 * NS, abs=1e-15)
    with pytest.raises(CharError, match="rising"):
        measure.edge(wave, "v(a)", "v(y)", 0, 1 * NS, VDD, True, True, THRESHOLDS, "case")
    with pytest.raises(CharError, match="v\\(a\\) never passes"):
        measure.edge(wave, "v(a)", "v(y)", 0, 1 * NS, VDD, False, False, THRESHOLDS, "case")


def test_rising_output_and_negative_delay():
    wave = sampled({"v(a)": [(0, VDD), (0.1 * NS, VDD), (0.5 * NS, 0), (1 * NS, 0)],
                    "v(y)": [(0, 0), (0.15 * NS, 0), (0.35 * NS, VDD), (1 * NS, VDD)]}, 1 * NS)
    found = measure.edge(wave, "v(a)", "v(y)", 0, 1 * NS, VDD, False, True, THRESHOLDS, "case")
    assert found.delay == pytest.approx(-0.05 * NS, abs=1e-15)
    assert found.slew == pytest.approx(0.12 * NS, abs=1e-15)


# Charge and energy

SUPPLY = measure.Wave([0, 1 * NS, 2 * NS, 3 * NS], {"i(vvdd)": [-1e-9, -1e-3, -1e-9, -1e-9]})


def test_delivered_charge_takes_out_the_standing_current():
    found = measure.delivered(SUPPLY, "i(vvdd)", 0, 3 * NS, -1e-9, 0.01, 0.0, "case")
    assert found == pytest.approx((1e-3 - 1e-9) * 1 * NS, rel=1e-9, abs=0)


def test_standing_current_comes_out_over_the_window_length_only():
    """A window from 1 to 4 ns: the standing 10 uA comes out over its 3 ns, not over the 5 ns that
    end plus start would give; the pulse of 1 mA spans 1 ns on the trapezoids."""
    wave = measure.Wave([0, 1 * NS, 2 * NS, 3 * NS, 4 * NS], {"i(vvdd)": [-1e-5, -1e-5, -1e-3, -1e-5, -1e-5]})
    found = measure.delivered(wave, "i(vvdd)", 1 * NS, 4 * NS, -1e-5, 0.01, 0.0, "case")
    assert found == pytest.approx((1e-3 - 1e-5) * 1 * NS, rel=1e-9, abs=0)


def test_window_ending_on_a_running_current_is_refused():
    with pytest.raises(CharError, match="not settled"):
        measure.delivered(SUPPLY, "i(vvdd)", 0.5 * NS, 1 * NS, -1e-9, 0.01, 0.0, "case")


def test_standing_current_just_inside_and_just_past_its_allowance():
    # a standing 2 nA against a DC 1 nA: the excess is 1 nA over 3 ns, against 1 % of the charge
    wave = measure.Wave([0, 1 * NS, 2 * NS, 3 * NS], {"i(vvdd)": [-2e-9, -1e-3, -2e-9, -2e-9]})
    total = 1e-3 * 1 * NS + 2e-9 * 2 * NS
    excess = 1e-9 * 3 * NS
    share = excess / total
    measure.delivered(wave, "i(vvdd)", 0, 3 * NS, -1e-9, share * 1.001, 0.0, "case")
    with pytest.raises(CharError, match="not settled"):
        measure.delivered(wave, "i(vvdd)", 0, 3 * NS, -1e-9, share * 0.999, 0.0, "case")
    # the same allowance reached through the load's scale instead
    measure.delivered(wave, "i(vvdd)", 0, 3 * NS, -1e-9, share * 0.5, total * 1.001, "case")


def test_standing_current_below_its_dc_value_counts_as_well():
    wave = measure.Wave([0, 1 * NS, 2 * NS, 3 * NS], {"i(vvdd)": [-2e-9, -1e-3, -2e-9, 0.0]})
    with pytest.raises(CharError, match="not settled"):
        measure.delivered(wave, "i(vvdd)", 0, 3 * NS, -1e-5, 0.01, 0.0, "case")


def test_window_outside_the_wave_fails():
    wave = measure.Wave([0, 1 * NS], {"i(vvdd)": [0, 0]})
    with pytest.raises(CharError, match="outside"):
        measure.delivered(wave, "i(vvdd)", 0, 2 * NS, 0.0, 0.01, 0.0, "case")


def toggle_of(cell, settled=True):
    """A toggle of pin A from 0 with 1 ns halves, the other input at its non-controlling level."""
    side = cell.function.side_states("A")[0][0]
    held = tuple(side.items()) + tuple(cell.static_levels().items())
    currents = {"VDD": -1e-11, "A": 0.0}
    return runs.Toggle(cell, CORNER, RULES, "A", 0, held, 0.1, 0.01, 1.0, Path("run"),
                       (currents, currents) if settled else None)


def nor_run(fraction=1.0, end_current=1e-11, charging=30e-6):
    """A made-up NOR2 run: A rises at 0.1 ns and Y falls; A falls at 1.1 ns and Y rises to fraction of VDD,
    drawing charging from VDD from 1.3 to 1.6 ns and end_current after it."""
    return sampled({
        "v(a)": [(0, 0), (0.1 * NS, 0), (0.2 * NS, VDD), (1.1 * NS, VDD), (1.2 * NS, 0), (2 * NS, 0)],
        "v(y)": [(0, VDD), (0.3 * NS, VDD), (0.5 * NS, 0), (1.3 * NS, 0), (1.6 * NS, fraction * VDD), (2 * NS, fraction * VDD)],
        "i(vvdd)": [(0, -1e-11), (1.3 * NS, -1e-11), (1.301 * NS, -charging), (1.6 * NS, -charging),
                    (1.601 * NS, -end_current), (2 * NS, -end_current)],
        "i(va)": [(0, 0.0), (2 * NS, 0.0)],
    }, 2 * NS, step=1e-12)


def test_settled_rise_gives_its_energy():
    toggle = toggle_of(cell_like("!(A | B)", "CLK", 1))
    half = toggle.measure_half(nor_run(), 1, "case")
    assert half.output_rising is True and half.input_rising is False
    assert half.energy == pytest.approx(VDD * 30e-6 * 0.3 * NS, rel=0.01, abs=0)


def test_output_short_of_its_rail_is_refused():
    toggle = toggle_of(cell_like("!(A | B)", "CLK", 1))
    with pytest.raises(CharError, match="not within 1%"):
        toggle.measure_half(nor_run(fraction=0.9), 1, "case")


def test_supply_still_running_at_the_end_is_refused():
    toggle = toggle_of(cell_like("!(A | B)", "CLK", 1))
    with pytest.raises(CharError, match=r"i\(VVDD\) is .* not settled"):
        toggle.measure_half(nor_run(end_current=1e-6), 1, "case")


def test_pin_run_measures_its_charge_and_no_supply_energy():
    """A pin run gives a capacitance only, so a supply still running at its end does not stop it."""
    toggle = dataclasses.replace(toggle_of(cell_like("!(A | B)", "CLK", 1)), supply=False)
    half = toggle.measure_half(nor_run(end_current=1e-6), 1, "case")
    assert half.energy is None and half.charge == pytest.approx(0.0, abs=1e-30)


def test_pin_toggles_measure_no_supply_and_table_toggles_do(tmp_path):
    cell = cell_like("!(A | B)", "CLK", 1)
    points = {runs.state_key(levels): {"VDD": -1e-11, "A": 0.0, "B": 0.0, "CLK": 0.0} for levels in flow.operating_states(cell)}
    toggles = flow.pin_toggles(cell, CORNER, RULES, flow.Index((0.1,), (0.01,), 0.06), 0.0115, tmp_path, points)
    assert list(toggles) == ["CLK"] and not toggles["CLK"].supply
    assert toggle_of(cell).supply


def test_run_without_dc_currents_measures_no_energy():
    toggle = toggle_of(cell_like("!(A | B)", "CLK", 1), settled=False)
    half = toggle.measure_half(nor_run(), 1, "case")
    assert half.energy is None and half.charge is None and half.slew > 0


# wrdata files

def write(path, text):
    path.write_text(text)
    return path


GOOD = " time v(y) i(vvdd)\n 0.0e+00 1.2e+00 -1.0e-11\n 1.0e-09 1.1e+00 -2.0e-05\n 2.0e-09 0.0e+00 -1.0e-11\n"


def test_wrdata_reads_a_good_file(tmp_path):
    wave = measure.read_wrdata(write(tmp_path / "wave.txt", GOOD), ["v(Y)", "i(VVDD)"], 2e-9)
    assert wave["v(Y)"] == [1.2, 1.1, 0.0]
    assert wave.time[-1] == 2e-9


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("1.1e+00", "1.1e+0x"), "cannot read"),
    (GOOD.replace("1.1e+00", "nan"), "not finite"),
    (GOOD.replace(" time", " tijd"), "header"),
    (GOOD[:-12] + "\n", "cannot read"),
    (GOOD.rsplit(" ", 1)[0] + "\n", "values, not 3"),
    (GOOD.rsplit("\n", 2)[0] + "\n", "truncated"),
    ("", "header"),
    (GOOD.replace(" 2.0e-09", " 0.5e-09"), "backwards"),
])
def test_wrdata_garbled_or_truncated_fails(tmp_path, text, message):
    with pytest.raises(CharError, match=message):
        measure.read_wrdata(write(tmp_path / "wave.txt", text), ["v(Y)", "i(VVDD)"], 2e-9)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(CharError, match="no data"):
        measure.read_wrdata(tmp_path / "wave.txt", ["v(Y)"], 1e-9)


# Slowest side state

def test_slowest_side_state_in_both_orders():
    fast, slow = ("B", measure.Edge(0.10, 0.30, 1.0)), ("!B", measure.Edge(0.11, 0.20, 2.0))
    assert measure.slowest([fast, slow]) == slow
    assert measure.slowest([slow, fast]) == slow


def test_slowest_side_state_on_a_tie_keeps_the_first():
    first, second = ("A", measure.Edge(0.1, 0.3, None)), ("!A", measure.Edge(0.1, 0.2, None))
    assert measure.slowest([first, second]) == first


def test_slowest_side_state_rejects_nan_and_nothing():
    with pytest.raises(CharError, match="not finite"):
        measure.slowest([("A", measure.Edge(0.1, 0.1, None)), ("!A", measure.Edge(math.nan, 0.1, None))])
    with pytest.raises(CharError):
        measure.slowest([])


# Functions

def test_function_senses_and_side_states():
    nor = Function("!(A | B)", ["A", "B"])
    assert nor.side_states("A") == [({"B": 0}, -1)]
    assert nor.sense("B") == "negative_unate"
    nand = Function("!(A & B)", ["A", "B"])
    assert nand.side_states("B") == [({"A": 1}, -1)]
    xor = Function("A ^ B", ["A", "B"])
    assert xor.side_states("A") == [({"B": 0}, 1), ({"B": 1}, -1)]
    assert xor.sense("A") == "non_unate"
    select = Function("A", ["A", "S0"])
    assert select.sense("A") == "positive_unate" and select.sense("S0") is None
    assert len(select.side_states("A")) == 2


def test_function_liberty_text_and_when():
    assert Function("!(A | B)", ["A", "B"]).liberty() == "!(A | B)"
    assert Function("!A & B | C", ["A", "B", "C"]).liberty() == "!A & B | C"
    assert Function("A & (B | C)", ["A", "B", "C"]).liberty() == "A & (B | C)"
    assert when({"A": 0, "B": 1}) == "!A&B"


@pytest.mark.parametrize("text", ["!(A | B", "A |", "A $ B", "", "A B", "(A))"])
def test_garbled_function_fails(text):
    with pytest.raises(CharError):
        Function(text, ["A", "B"])


@pytest.mark.parametrize("text", ["A |", "!(A &", "!"])
def test_truncated_function_says_so(text):
    with pytest.raises(CharError, match=f"function {re.escape(repr(text))} ends too early"):
        Function(text, ["A", "B"])


def test_function_with_an_unknown_pin_fails():
    with pytest.raises(CharError, match="not inputs"):
        Function("!(A | C)", ["A", "B"])


def test_mode_pin_state_comes_from_function_and_level():
    nor2a = cell_like("!(A | B)", "CLK", 1)
    nand2b = cell_like("!(A & B)", "CLKB", 0)
    assert runs.mode_state(nor2a) == {"A": 0, "B": 0}
    assert runs.mode_state(nand2b) == {"A": 1, "B": 1}
    with pytest.raises(CharError, match="fight"):
        runs.mode_state(cell_like("A & !A", "CLK", 1))


def cell_like(function, mode_pin, level):
    return setup.Cell("c", "Y", ("A", "B"), Function(function, ["A", "B"]), mode_pin, level,
                      ("Y", "A", "B", mode_pin, "VDD", "VSS"), Path("c.spice"), 1.0)


# Set-up files

def test_repository_rules_read():
    rules = setup.read_setup(ROOT / "rules" / "char.toml")
    assert len(rules.slews) == 7 and rules.first_load > 0 and rules.search_steps > 0
    corners = setup.read_corners(ROOT / "signoff" / "dml.limits.toml")
    assert [corner.library("dml") for corner in corners] == ["dml_typ_1p20V_25C", "dml_slow_1p08V_125C"]


def test_unknown_process_fails():
    with pytest.raises(CharError, match="process"):
        setup.Corner("ff", "ff", 1.32, -40).library("dml")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("delay_pct = 50", "delay_pct = 90"), "thresholds"),
    (lambda text: text.replace("search_steps = 12\n", ""), "search_steps is missing"),
    (lambda text: text.replace("first_load_pf = 0.001", "first_load_pf = \"small\""), "is no float"),
    (lambda text: text.replace("slew_index = 1", "slew_index = 7"), "outside"),
    (lambda text: text.replace("[limits]", "[limits"), "char.toml"),
    (lambda text: text.replace("[settling]", "[settled]"), "settling is missing"),
    (lambda text: text.replace("output_pct = 1", "output_pct = 0"), "output_pct must lie"),
    (lambda text: text.replace('options = "method=gear', 'options = "\\nmethod=gear'), "one line"),
    (lambda text: text.replace("window_factor = 4", "window_factor = 0"), "must be positive"),
])
def test_broken_rules_fail(tmp_path, edit, message):
    path = write(tmp_path / "char.toml", edit((ROOT / "rules" / "char.toml").read_text()))
    with pytest.raises(CharError, match=message):
        setup.read_setup(path)


DESCRIPTION = """[dml_nor2a]
output = "Y"
inputs = ["A", "B"]
function = "!(A | B)"
mode_pin = "CLK"
level = 1
"""
NETLIST = ".subckt dml_nor2a Y A B\n+ CLK VDD VSS\n.ends\n"
LEF = "MACRO dml_nor2a\n  CLASS CORE ;\n  SIZE 2.4 BY 3.78 ;\nEND dml_nor2a\n"


def read_one(tmp_path, description=DESCRIPTION, netlist=NETLIST, lef=LEF):
    write(tmp_path / "cells.toml", description)
    write(tmp_path / "dml_nor2a.spice", netlist)
    write(tmp_path / "dml_nor2a.lef", lef)
    return setup.read_cells(tmp_path / "cells.toml", ["dml_nor2a"], tmp_path / "{cell}.spice", tmp_path / "{cell}.lef")[0]


def test_cell_description_netlist_and_area(tmp_path):
    cell = read_one(tmp_path)
    assert cell.ports == ("Y", "A", "B", "CLK", "VDD", "VSS")
    assert cell.area == pytest.approx(9.072)
    assert cell.static_levels() == {"CLK": 1}


@pytest.mark.parametrize("change, message", [
    ({"description": DESCRIPTION.replace("level = 1", "level = 2")}, "level must be 0 or 1"),
    ({"description": DESCRIPTION.replace('mode_pin = "CLK"\n', "")}, "without a mode_pin"),
    ({"description": DESCRIPTION.replace('output = "Y"\n', "")}, "output is missing"),
    ({"netlist": NETLIST.replace("+ CLK VDD VSS", "+ VDD VSS")}, "differ from its description"),
    ({"netlist": NETLIST.replace("dml_nor2a", "other")}, "no .subckt dml_nor2a"),
    ({"description": DESCRIPTION.replace("!(A | B)", "!(A |")}, r"cells.toml \[dml_nor2a\]: function '!\(A \|' ends too early"),
    ({"lef": LEF.replace("  SIZE 2.4 BY 3.78 ;\n", "")}, "no SIZE line"),
    ({"lef": LEF.replace("2.4", "two")}, "cannot read SIZE"),
])
def test_broken_cell_inputs_fail(tmp_path, change, message):
    with pytest.raises(CharError, match=message):
        read_one(tmp_path, **change)


KIT_SNIPPET = """library (kit) {
  cell (sg13g2_inv_1) {
    pin (Y) { direction : "output"; }
    pin (A) {
      direction : "input";
      capacitance : 0.00286745;
      rise_capacitance : 0.0029192;
    }
  }
}
"""


def test_kit_pin_capacitance(tmp_path):
    assert setup.kit_pin_capacitance(write(tmp_path / "kit.lib", KIT_SNIPPET)) == 0.00286745
    with pytest.raises(CharError, match="no cell"):
        setup.kit_pin_capacitance(write(tmp_path / "other.lib", KIT_SNIPPET.replace("sg13g2_inv_1", "sg13g2_inv_2")))
    with pytest.raises(CharError, match="0 capacitance lines"):
        setup.kit_pin_capacitance(write(tmp_path / "bare.lib", KIT_SNIPPET.replace("      capacitance : 0.00286745;\n", "")))
    with pytest.raises(CharError, match="no such"):
        setup.kit_pin_capacitance(tmp_path / "none.lib")


# Load index and max_capacitance search

def test_load_index_and_rounding():
    assert setup.reference_load(RULES, 0.00286745) == 0.0115
    assert setup.load_index(RULES, 0.0115, 0.0643) == (0.001, 0.0058, 0.0115, 0.0177, 0.0272, 0.0418, 0.0643)
    assert setup.floor_load(0.061499) == 0.0614 and setup.round_load(0.00575) == 0.0058


@pytest.mark.parametrize("largest", [0.0115, 0.0114])
def test_max_capacitance_at_or_below_the_reference_load_fails(largest):
    with pytest.raises(CharError, match="at or below the reference load"):
        setup.load_index(RULES, 0.0115, largest)


def test_load_index_that_does_not_rise_fails():
    with pytest.raises(CharError, match="does not rise"):
        setup.load_index(RULES, 0.0115, 0.0117)


def transition(load):
    """A made-up cell: 0.05 ns plus 40 ns per pF."""
    return 0.05 + 40 * load


def test_max_capacitance_bisection_on_a_made_up_cell():
    tried = []

    def evaluate(load):
        tried.append(load)
        return transition(load)

    found = flow.drive(flow.bisect_load(0.0115, 1.0, 2.5074, 12), evaluate)
    crossing = (2.5074 - 0.05) / 40
    assert len(tried) == 14
    assert crossing - (1.0 - 0.0115) / 2 ** 12 <= found <= crossing
    assert transition(setup.floor_load(found)) <= 2.5074 < transition(setup.floor_load(found) + 0.0005)


def test_max_capacitance_bracket_ends():
    # exactly at the limit at the low end still brackets; just past it does not
    assert flow.drive(flow.bisect_load(0.0115, 1.0, transition(0.0115), 3), transition) == 0.0115
    with pytest.raises(CharError, match="inside that bracket"):
        flow.drive(flow.bisect_load(0.0115, 1.0, transition(0.0115) - 1e-9, 3), transition)
    with pytest.raises(CharError, match="inside that bracket"):
        flow.drive(flow.bisect_load(0.0115, 1.0, transition(1.0), 3), transition)
    assert flow.drive(flow.bisect_load(0.0115, 1.0, transition(1.0) - 1e-9, 3), transition) > 0.8


def test_half_window_grows_with_load_above_the_reference():
    small = runs.half_window(RULES, 0.0966, 0.001, 0.0115)
    assert small == pytest.approx(0.02 + 0.0966 / 0.6 + 4 * 2.5074)
    assert runs.half_window(RULES, 0.0966, 0.023, 0.0115) - 0.02 - 0.0966 / 0.6 == pytest.approx(2 * 4 * 2.5074)


def switching(slews):
    return [runs.Half(True, rising, 0.1, slew, None, None) for rising, slew in zip((False, True), slews)]


def test_slowest_transition_in_both_orders():
    assert flow.slowest_transition(switching((0.3, 0.7)) + switching((0.2, 0.1))) == 0.7
    assert flow.slowest_transition(switching((0.7, 0.3)) + switching((0.1, 0.2))) == 0.7
    quiet = runs.Half(True, None, None, None, None, None)
    assert flow.slowest_transition([quiet, *switching((0.4, 0.5))]) == 0.5
    with pytest.raises(CharError, match="no run switched"):
        flow.slowest_transition([quiet])


# Capacitance, assembly and Liberty text

def half(rising, charge):
    return runs.Half(rising, None, None, None, 0.0, charge)


def test_pin_capacitance_from_charge_in_both_orders():
    assert flow.capacitance([half(True, 3.6e-15), half(False, -3.0e-15)], 1.2, "pin") == pytest.approx((3e-3, 2.5e-3))
    assert flow.capacitance([half(False, -3.6e-15), half(True, 3.0e-15)], 1.2, "pin") == pytest.approx((2.5e-3, 3e-3))


@pytest.mark.parametrize("charges", [(3.6e-15, 3.0e-15), (-3.6e-15, -3.0e-15), (0.0, -3.0e-15), (3.6e-15, 0.0)])
def test_pin_capacitance_not_positive_fails(charges):
    with pytest.raises(CharError, match="positive"):
        flow.capacitance([half(True, charges[0]), half(False, charges[1])], 1.2, "pin")


def test_pin_capacitance_without_charge_fails():
    with pytest.raises(CharError, match="no charge"):
        flow.capacitance([half(True, None), half(False, -3.0e-15)], 1.2, "pin")


XOR = setup.Cell("xor", "Y", ("A", "B"), Function("A ^ B", ["A", "B"]), None, None, ("Y", "A", "B", "VDD", "VSS"), Path("x.spice"), 1.0)
ONE_POINT = flow.Index((0.1,), (0.01,), 0.05)


def run_pair(rise_delay, fall_delay, rise_energy, fall_energy, charge):
    """The two halves of a toggle of A from 0 whose output falls first, then rises."""
    return [runs.Half(True, False, fall_delay, 0.02, fall_energy, charge),
            runs.Half(False, True, rise_delay, 0.03, rise_energy, -charge)]


def xor_results(first, second, leakage=(1e-11, 2e-11, 3e-11, 4e-11)):
    """Made-up runs of an XOR2: first and second are the two side states of each arc."""
    results = {}
    for related in ("A", "B"):
        other = "B" if related == "A" else "A"
        results["table", (related, f"!{other}", 0, 0)] = run_pair(*first)
        results["table", (related, other, 0, 0)] = run_pair(*second)
    for state, watts in zip(("!A&!B", "!A&B", "A&!B", "A&B"), leakage):
        results["leakage", state] = watts
    return results


def test_assembly_puts_each_figure_on_its_own_edge():
    # rise delay 0.3, fall 0.2; rise energy 40 fJ, fall 5 fJ
    result = flow.assemble(XOR, CORNER, ONE_POINT, xor_results((0.3, 0.2, 40e-15, 5e-15, 2e-15), (0.1, 0.1, 1e-15, 1e-15, 1e-15)))
    tables = result.tables["A"]
    assert tables["rise"]["delay"] == [[0.3]] and tables["fall"]["delay"] == [[0.2]]
    assert tables["rise"]["slew"] == [[0.03]] and tables["fall"]["slew"] == [[0.02]]
    assert tables["rise"]["power"][0][0] == pytest.approx(40e-3 - 0.01 * VDD ** 2)
    assert tables["fall"]["power"][0][0] == pytest.approx(5e-3)


def test_assembly_with_the_larger_energy_on_the_fall():
    result = flow.assemble(XOR, CORNER, ONE_POINT, xor_results((0.2, 0.3, 16e-15, 30e-15, 2e-15), (0.1, 0.1, 1e-15, 1e-15, 1e-15)))
    tables = result.tables["B"]
    assert tables["rise"]["delay"] == [[0.2]] and tables["fall"]["delay"] == [[0.3]]
    assert tables["rise"]["power"][0][0] == pytest.approx(16e-3 - 0.01 * VDD ** 2)
    assert tables["fall"]["power"][0][0] == pytest.approx(30e-3)


def test_assembly_follows_the_slowest_side_state_in_both_orders():
    slow, fast = (0.5, 0.4, 20e-15, 3e-15, 2e-15), (0.1, 0.1, 10e-15, 1e-15, 1e-15)
    for first, second, chosen in ((slow, fast, "!B"), (fast, slow, "B")):
        tables = flow.assemble(XOR, CORNER, ONE_POINT, xor_results(first, second)).tables["A"]
        assert tables["rise"]["delay"] == [[0.5]] and tables["rise"]["state"] == [[chosen]]
        assert tables["rise"]["power"][0][0] == pytest.approx(20e-3 - 0.01 * VDD ** 2)


def test_assembly_takes_the_largest_pin_capacitance_in_both_orders():
    small, large = (0.1, 0.1, 1e-15, 1e-15, 1.2e-15), (0.1, 0.1, 1e-15, 1e-15, 3.6e-15)
    for first, second in ((small, large), (large, small)):
        result = flow.assemble(XOR, CORNER, ONE_POINT, xor_results(first, second))
        assert result.capacitance["A"] == pytest.approx((3e-3, 3e-3))


def test_assembly_without_energy_fails():
    with pytest.raises(CharError, match="no energy measured"):
        flow.assemble(XOR, CORNER, ONE_POINT, xor_results((0.3, 0.2, None, 5e-15, 2e-15), (0.1, 0.1, 1e-15, 1e-15, 1e-15)))


@pytest.mark.parametrize("watts", [0.0, -1e-12, math.nan])
def test_leakage_not_positive_fails(watts):
    with pytest.raises(CharError, match="in state A&B is not positive"):
        flow.assemble(XOR, CORNER, ONE_POINT, xor_results((0.3, 0.2, 4e-15, 5e-15, 2e-15), (0.1, 0.1, 1e-15, 1e-15, 1e-15),
                                                          leakage=(1e-11, 2e-11, 3e-11, watts)))


def xor_liberty(first=(0.3, 0.2, 40e-15, 5e-15, 2e-15), second=(0.1, 0.1, 1e-15, 1e-15, 1e-15)):
    result = flow.assemble(XOR, CORNER, ONE_POINT, xor_results(first, second))
    return liberty.library_text("check_typ_1p20V_25C", CORNER, [XOR], {"xor": ONE_POINT}, {"xor": {"tt": result}},
                                RULES, "ngspice-45", "x.spice")


def test_liberty_header_names_each_threshold_once_for_both_edges():
    lines = [line.strip() for line in xor_liberty().splitlines()]
    for name, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                        ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)):
        for edge in ("rise", "fall"):
            assert lines.count(f"{name}_{edge} : {value};") == 1, (name, edge)
    assert not any(line.startswith("default_cell_leakage_power") for line in lines)


def table_values(text, kind):
    found = re.findall(rf'\b{kind} \([^)]*\) \{{.*?values \( \\\s*"([^"]*)"', text, re.S)
    return [float(value) for value in found]


def test_liberty_tables_keep_their_edges():
    text = xor_liberty()
    assert table_values(text, "cell_rise")[0] == 0.3 and table_values(text, "cell_fall")[0] == 0.2
    assert table_values(text, "rise_transition")[0] == 0.03 and table_values(text, "fall_transition")[0] == 0.02
    assert table_values(text, "rise_power")[0] == pytest.approx(40e-3 - 0.01 * VDD ** 2)
    assert table_values(text, "fall_power")[0] == pytest.approx(5e-3)


def test_liberty_leakage_states_keep_their_values():
    text = xor_liberty()
    pairs = re.findall(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]+)";', text)
    assert [(state, float(value)) for value, state in pairs] == [("!A&!B", 10.0), ("!A&B", 20.0), ("A&!B", 30.0), ("A&B", 40.0)]


def test_every_input_has_a_max_transition():
    nor = cell_like("!(A | B)", "CLK", 1)
    result = flow.Result({}, {}, {"A": (1e-3, 1e-3), "B": (1e-3, 1e-3), "CLK": (2e-3, 2e-3)}, {"!A&!B": 1e-11})
    text = "\n".join(liberty.cell_text(nor, ONE_POINT, result, RULES))
    for pin in ("A", "B", "CLK"):
        body = text.split(f"pin ({pin})")[1].split("}")[0]
        assert "max_transition : 2.5074;" in body, pin


@pytest.mark.parametrize("largest, fails", [(0.05, False), (0.0501, True)])
def test_a_load_index_past_max_capacitance_is_refused(largest, fails):
    nor = cell_like("!(A | B)", "CLK", 1)
    result = flow.Result({}, {}, {"A": (1e-3, 1e-3), "B": (1e-3, 1e-3), "CLK": (2e-3, 2e-3)}, {"!A&!B": 1e-11})
    index = flow.Index((0.1,), (0.01, largest), 0.05)
    if fails:
        with pytest.raises(CharError, match="load index reaches 0.0501 pF, past max_capacitance 0.05 pF"):
            liberty.cell_text(nor, index, result, RULES)
    else:
        assert "max_capacitance : 0.05;" in "\n".join(liberty.cell_text(nor, index, result, RULES))


def test_cell_without_leakage_fails():
    nor = cell_like("!(A | B)", "CLK", 1)
    with pytest.raises(CharError, match="no leakage state"):
        liberty.cell_text(nor, ONE_POINT, flow.Result({}, {}, {}, {}), RULES)


def test_operating_point_currents():
    log = "i(vvdd) = -9.00542e-11\ni(va) = -2.04015e-11\n"
    assert spice.read_currents(log, ["VDD", "A"], "case") == {"VDD": -9.00542e-11, "A": -2.04015e-11}
    with pytest.raises(CharError, match="0 times"):
        spice.read_currents(log, ["VDD", "B"], "case")
    with pytest.raises(CharError, match="cannot read"):
        spice.read_currents(log.replace("-9.00542e-11", "-9.0x"), ["VDD"], "case")


def test_liberty_numbers():
    assert liberty.number(-0.0) == "0"
    assert liberty.number(0.1234567891) == "0.123457"
    assert liberty.number(2.5074) == "2.5074"


# Arcs split by the state of the when pins

PDLY2 = setup.Cell("dml_pdly2", "X", ("A", "S0", "S1"), Function("A", ["A", "S0", "S1"]), "CLK", 1,
                   ("X", "A", "S0", "S1", "CLK", "VDD", "VSS"), Path("p.spice"), 83.4624, ("S1", "S0"))
# the when of each arc, and the side state label of its table runs
SELECT_STATES = {"!S1&!S0": "!S0&!S1", "!S1&S0": "S0&!S1", "S1&!S0": "!S0&S1", "S1&S0": "S0&S1"}
SELECT_LEVELS = {"!S1&!S0": {"S1": 0, "S0": 0}, "!S1&S0": {"S1": 0, "S0": 1}, "S1&!S0": {"S1": 1, "S0": 0}, "S1&S0": {"S1": 1, "S0": 1}}


def follow_pair(rise_delay, fall_delay, energy=(20e-15, 2e-15), charge=2e-15):
    """The two halves of a toggle of A from 0 whose output follows it: rise first, then fall."""
    return [runs.Half(True, True, rise_delay, 0.05, energy[0], charge),
            runs.Half(False, False, fall_delay, 0.04, energy[1], -charge)]


def pdly2_results(delays, charges=None):
    """Made-up runs of dml_pdly2: delays maps each side state label to (rise, fall) delays."""
    results = {("table", ("A", state, 0, 0)): follow_pair(*delay, charge=(charges or {}).get(state, 2e-15))
               for state, delay in delays.items()}
    for state in PDLY2.function.states():
        results["leakage", runs.state_label(state)] = 1e-11
    for pin in ("S0", "S1", "CLK"):
        results["pin", pin] = [half(True, 1.2e-15), half(False, -1.2e-15)]
    return results


TAPS = {"!S0&!S1": (0.30, 0.10), "S0&!S1": (0.50, 0.20), "!S0&S1": (0.70, 0.30), "S0&S1": (0.90, 0.40)}


def test_when_arcs_one_for_each_state_in_binary_order():
    result = flow.assemble(PDLY2, CORNER, ONE_POINT, pdly2_results(TAPS))
    assert list(result.tables) == [f"A when {state}" for state in SELECT_STATES]
    for condition, side in SELECT_STATES.items():
        name = f"A when {condition}"
        assert result.arc(name) == ("A", SELECT_LEVELS[condition])
        assert result.tables[name]["rise"]["delay"] == [[TAPS[side][0]]]
        assert result.tables[name]["fall"]["delay"] == [[TAPS[side][1]]]
        assert result.tables[name]["rise"]["state"] == [[side]]
        assert result.senses[name] == "positive_unate"


def test_when_arcs_keep_their_own_delays_in_both_orders():
    # S0 = 1 slower than S0 = 0, then the other way round: no arc takes another state's figure
    for delays in (TAPS, dict(zip(TAPS, reversed(list(TAPS.values()))))):
        result = flow.assemble(PDLY2, CORNER, ONE_POINT, pdly2_results(delays))
        for condition, side in SELECT_STATES.items():
            assert result.tables[f"A when {condition}"]["rise"]["delay"] == [[delays[side][0]]]
            assert result.tables[f"A when {condition}"]["fall"]["delay"] == [[delays[side][1]]]


def test_when_pins_take_the_largest_capacitance_over_every_state():
    charges = {"!S0&!S1": 1.2e-15, "S0&!S1": 1.2e-15, "!S0&S1": 3.6e-15, "S0&S1": 1.2e-15}
    result = flow.assemble(PDLY2, CORNER, ONE_POINT, pdly2_results(TAPS, charges))
    assert result.capacitance["A"] == pytest.approx((3e-3, 3e-3))


XOR_SELECT = setup.Cell("xs", "Y", ("A", "B", "S"), Function("A ^ B", ["A", "B", "S"]), None, None,
                        ("Y", "A", "B", "S", "VDD", "VSS"), Path("xs.spice"), 1.0, ("S",))


def xor_select_results(delays):
    """Made-up runs of an XOR2 with a select pin: delays maps (B, S) to the delays of the arc from A."""
    results = {}
    for (b, s), (rise, fall) in delays.items():
        label = runs.state_label({"B": b, "S": s})
        pair = run_pair(rise, fall, 20e-15, 2e-15, 2e-15) if b else follow_pair(rise, fall)
        results["table", ("A", label, 0, 0)] = pair
        results["table", ("B", runs.state_label({"A": b, "S": s}), 0, 0)] = pair
    for state in XOR_SELECT.function.states():
        results["leakage", runs.state_label(state)] = 1e-11
    return results


def test_slowest_side_state_inside_one_when_state_in_both_orders():
    for slow, fast in ((1, 0), (0, 1)):
        delays = {(slow, 0): (0.5, 0.4), (fast, 0): (0.2, 0.1), (slow, 1): (0.3, 0.2), (fast, 1): (0.6, 0.5)}
        result = flow.assemble(XOR_SELECT, CORNER, ONE_POINT, xor_select_results(delays))
        assert list(result.tables) == ["A when !S", "A when S", "B when !S", "B when S"]
        low, high = result.tables["A when !S"], result.tables["A when S"]
        assert low["rise"]["delay"] == [[0.5]] and low["fall"]["delay"] == [[0.4]]
        assert low["rise"]["state"] == [[runs.state_label({"B": slow, "S": 0})]]
        assert high["rise"]["delay"] == [[0.6]] and high["rise"]["state"] == [[runs.state_label({"B": fast, "S": 1})]]
        assert result.senses["A when S"] == "non_unate"


def test_when_state_without_a_side_state_fails():
    # only describe() keeps a when pin out of the function; a cell made otherwise is still refused here
    gated = dataclasses.replace(XOR_SELECT, function=Function("A & S", ["A", "B", "S"]))
    with pytest.raises(CharError, match="xs: no side state of A to Y holds !S"):
        flow.arc_states(gated, "A")


def pdly2_liberty(delays=TAPS):
    result = flow.assemble(PDLY2, CORNER, ONE_POINT, pdly2_results(delays))
    return liberty.library_text("check_typ_1p20V_25C", CORNER, [PDLY2], {"dml_pdly2": ONE_POINT}, {"dml_pdly2": {"tt": result}},
                                RULES, "ngspice-45", "p.spice")


def liberty_groups(text, kind):
    """The bodies of every group kind () { ... } of text, in order."""
    bodies = []
    for match in re.finditer(rf"\b{kind} \(\) \{{", text):
        depth, at = 1, match.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        bodies.append(text[match.end():at - 1])
    return bodies


def test_liberty_text_of_a_when_arc():
    text = pdly2_liberty()
    timings, powers = liberty_groups(text, "timing"), liberty_groups(text, "internal_power")
    assert len(timings) == len(powers) == 4
    for timing, power, (condition, side) in zip(timings, powers, SELECT_STATES.items()):
        attributes = [line.strip() for line in timing.splitlines() if line.strip().endswith(";") and ":" in line][:5]
        sdf = " && ".join(f"{pin} == 1'b{level}" for pin, level in SELECT_LEVELS[condition].items())
        assert attributes == ['related_pin : "A";', "timing_sense : positive_unate;", "timing_type : combinational;",
                              f'when : "{condition}";', f'sdf_cond : "{sdf}";']
        assert table_values(timing, "cell_rise") == [TAPS[side][0]] and table_values(timing, "cell_fall") == [TAPS[side][1]]
        assert [line.strip() for line in power.splitlines() if line.strip()][:2] == ['related_pin : "A";', f'when : "{condition}";']
        assert "sdf_cond" not in power
    assert "An arc with a when holds those pins in that state" in text
    for pin in ("A", "S0", "S1", "CLK"):
        assert f"pin ({pin}) {{\n      direction : \"input\";" in text


def test_liberty_of_plain_cells_is_unchanged():
    # made with the code before when arcs existed; no run is needed to tell a byte that moved
    text, summary = made_up.outputs(made_up.HERE / "plain_cells.toml", made_up.PLAIN)
    assert text == (made_up.HERE / "plain_cells.lib").read_text()
    assert summary == (made_up.HERE / "plain_cells.json").read_text()
    assert "sdf_cond" not in text and "An arc with a when" not in text and '"when"' not in summary


def test_summary_keys_of_when_arcs():
    result = flow.assemble(PDLY2, CORNER, ONE_POINT, pdly2_results(TAPS))
    text = liberty.summary([PDLY2], [CORNER], {"dml_pdly2": ONE_POINT}, {"dml_pdly2": {"tt": result}},
                           dataclasses.replace(RULES, reference_slew=0, reference_load=0), "ngspice-45", {"tt": "check"})
    arcs = json.loads(text)["cells"]["dml_pdly2"]["corners"]["tt"]["arcs"]
    assert list(arcs) == [f"A when {condition}" for condition in SELECT_STATES]
    for condition, side in SELECT_STATES.items():
        arc = arcs[f"A when {condition}"]
        assert arc["related"] == "A" and arc["when"] == condition and arc["sense"] == "positive_unate"
        assert (arc["rise"]["delay_ns"], arc["fall"]["delay_ns"]) == TAPS[side]
        assert arc["rise"]["side_state"] == side


def test_when_pins_get_pin_runs_and_no_table_runs(tmp_path):
    points = {runs.state_key(levels): {"VDD": -1e-11, "A": 0.0, "S0": 0.0, "S1": 0.0, "CLK": 0.0}
              for levels in flow.operating_states(PDLY2)}
    index = flow.Index((0.1,), (0.01,), 0.06)
    toggles = flow.pin_toggles(PDLY2, CORNER, RULES, index, 0.0115, tmp_path, points)
    assert sorted(toggles) == ["CLK", "S0", "S1"]
    assert dict(toggles["S0"].held) == {"A": 0, "S1": 0, "CLK": 1}
    assert dict(toggles["S1"].held) == {"A": 0, "S0": 0, "CLK": 1}
    # S0 and S1 at every level: the table runs of A, which max_capacitance also searches over
    tables = flow.arc_toggles(PDLY2, CORNER, RULES, (0.1,), (0.01,), 0.0115, tmp_path, "search")
    assert sorted(state for _, state, _, _ in tables) == sorted(SELECT_STATES.values())
    assert {pin for pin, _, _, _ in tables} == {"A"}


SELECT_DESCRIPTION = """[dml_pdly2]
output = "X"
inputs = ["A", "S0", "S1"]
function = "A"
mode_pin = "CLK"
level = 1
when = ["S1", "S0"]
"""


def read_pdly2(tmp_path, description=SELECT_DESCRIPTION):
    write(tmp_path / "cells.toml", description)
    write(tmp_path / "dml_pdly2.spice", ".subckt dml_pdly2 X A S0 S1 CLK VDD VSS\n.ends\n")
    write(tmp_path / "dml_pdly2.lef", "MACRO dml_pdly2\n  SIZE 22.08 BY 3.78 ;\nEND dml_pdly2\n")
    return setup.read_cells(tmp_path / "cells.toml", ["dml_pdly2"], tmp_path / "{cell}.spice", tmp_path / "{cell}.lef")[0]


def test_when_pins_read_in_their_order(tmp_path):
    assert read_pdly2(tmp_path).when == ("S1", "S0")
    assert read_pdly2(tmp_path, SELECT_DESCRIPTION.replace('["S1", "S0"]', '["S0", "S1"]')).when == ("S0", "S1")
    assert read_pdly2(tmp_path, SELECT_DESCRIPTION.replace('when = ["S1", "S0"]\n', "")).when == ()


@pytest.mark.parametrize("when, message", [
    ('["S1", "S2"]', "when names S2, which is not one of the inputs"),
    ('["S1", "S0", "S1"]', "when names S1 more than once"),
    ('["S1", "CLK"]', "when names the mode pin CLK"),
    ('["X"]', "when names the output X"),
    ('"S1 S0"', "when must be a list of input pin names, not 'S1 S0'"),
    ("[]", "when must be a list of input pin names, not \\[\\]"),
    ('["S1", 0]', "when must be a list of input pin names"),
    ('["A"]', "when names A, which the function 'A' reads"),
], ids=["unknown", "repeated", "mode_pin", "output", "not_a_list", "empty", "not_a_name", "in_function"])
def test_broken_when_fails(tmp_path, when, message):
    with pytest.raises(CharError, match=re.escape(str(tmp_path / "cells.toml")) + r" \[dml_pdly2\]: " + message):
        read_pdly2(tmp_path, SELECT_DESCRIPTION.replace('["S1", "S0"]', when))


# Command line

def test_command_fails_on_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, "-m", "cotter.char", "--cells", "dml_nor2a", "--out", str(tmp_path / "lib"),
                           "--work", str(tmp_path / "work"), "--netlist", str(tmp_path / "{cell}.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such netlist" in done.stderr
    assert not (tmp_path / "lib").exists()


# max_capacitance of a cell with when pins: searched in one state, the others run at the load found

def fake_search_runs(slopes):
    """A run_all stand-in whose output slew grows with the load, slopes[(S1, S0)] ns per pF, and the loads it ran."""
    seen = []

    def run_all(toggles, workers):
        halves = []
        for toggle in toggles:
            held = dict(toggle.held)
            seen.append(((held["S1"], held["S0"]), toggle.load))
            slew = slopes[held["S1"], held["S0"]] * toggle.load
            halves.append([runs.Half(True, True, 0.1, slew, None, None), runs.Half(False, False, 0.1, slew / 2, None, None)])
        return halves
    return run_all, seen


def search_pdly2(monkeypatch, tmp_path, slopes):
    run_all, seen = fake_search_runs(slopes)
    monkeypatch.setattr(flow, "run_all", run_all)
    found = flow.search_max_capacitance([PDLY2], CORNER, RULES, 0.0115, tmp_path, 1)["dml_pdly2"]
    return found, seen


def test_search_runs_one_when_state_and_checks_the_others_at_its_load(monkeypatch, tmp_path):
    slopes = {(0, 0): 10.0, (0, 1): 10.0, (1, 0): 10.0, (1, 1): 20.0}
    found, seen = search_pdly2(monkeypatch, tmp_path, slopes)
    # 2.5074 ns at 20 ns/pF is 0.12537 pF; the search steps down to it from 1 pF
    assert 0.1235 <= found <= 0.12537
    searched = [load for state, load in seen if state == (1, 1)]
    others = [load for state, load in seen if state != (1, 1)]
    assert len(searched) == 2 + RULES.search_steps + 1
    assert len(others) == 3 and len(set(others)) == 1 and abs(others[0] - found) < 1e-4


@pytest.mark.parametrize("binding", [(0, 0), (1, 0)])
def test_a_slower_other_state_moves_max_capacitance_down(monkeypatch, tmp_path, binding):
    slopes = {(0, 0): 20.0, (0, 1): 20.0, (1, 0): 20.0, (1, 1): 20.0}
    slopes[binding] = 25.0
    found, seen = search_pdly2(monkeypatch, tmp_path, slopes)
    # the binding state reaches 2.5074 ns at 0.100296 pF
    assert 0.0985 <= found <= 0.100296
    # the second search runs every state
    assert {state for state, load in seen if load < 0.1003} == set(slopes)


def test_a_cell_without_when_pins_is_searched_over_every_side_state():
    assert flow.search_states(dataclasses.replace(PDLY2, when=())) is None
    keep = flow.search_states(PDLY2)
    assert keep({"S1": 1, "S0": 1}) and not keep({"S1": 1, "S0": 0}) and not keep({"S1": 0, "S0": 1})
