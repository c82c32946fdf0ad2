"""Tests of cotter/char on synthetic waveforms and made-up inputs; no simulator is needed."""

import dataclasses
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


# Command line

def test_command_fails_on_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, "-m", "cotter.char", "--cells", "dml_nor2a", "--out", str(tmp_path / "lib"),
                           "--work", str(tmp_path / "work"), "--netlist", str(tmp_path / "{cell}.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such netlist" in done.stderr
    assert not (tmp_path / "lib").exists()
