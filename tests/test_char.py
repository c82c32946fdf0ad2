"""Tests of cotter/char on synthetic waveforms and made-up inputs; no simulator is needed."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.char import flow, liberty, measure, runs, setup, spice  # noqa: E402
from cotter.char.errors import CharError  # noqa: E402
from cotter.char.logic import Function, when  # noqa: E402

VDD = 1.2
NS = 1e-9
THRESHOLDS = (20, 50, 80)


def sampled(pieces, end, step=1e-12):
    """A wave from piecewise-linear columns, each a list of (time, volts) corners, sampled every step."""
    count = round(end / step)
    time = [at * step for at in range(count + 1)]
    columns = {}
    for name, corners in pieces.items():
        times, volts = zip(*corners)
        columns[name] = [measure.value_at(list(times), list(volts), min(max(at, times[0]), times[-1])) for at in time]
    return measure.Wave(time, columns)


def falling_output(settle_at, start=0.3 * NS, end=1 * NS):
    """Input rises over 0.1 to 0.2 ns; output falls linearly from start and reaches 10 % of VDD at settle_at."""
    finish = start + (settle_at - start) / 0.9
    return sampled({"v(a)": [(0, 0), (0.1 * NS, 0), (0.2 * NS, VDD), (2 * NS, VDD)],
                    "v(y)": [(0, VDD), (start, VDD), (finish, 0), (3 * NS, 0)]}, end), finish


# Delay and slew

def test_delay_settled_just_inside_the_half():
    wave, finish = falling_output(1 * NS - 1e-12)
    found = measure.edge(wave, "v(a)", "v(y)", 0, 1 * NS, VDD, True, False, THRESHOLDS, "case")
    start = 0.3 * NS
    assert found.delay == pytest.approx(start + 0.5 * (finish - start) - 0.15 * NS, abs=1e-15)
    assert found.slew == pytest.approx(0.6 * (finish - start), abs=1e-15)


def test_delay_settled_just_past_the_half_fails():
    wave, _ = falling_output(1 * NS + 1e-12)
    with pytest.raises(CharError, match="not within 10%"):
        measure.edge(wave, "v(a)", "v(y)", 0, 1 * NS, VDD, True, False, THRESHOLDS, "case")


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

def test_delivered_charge_takes_out_the_standing_current():
    time = [0, 1 * NS, 2 * NS, 3 * NS]
    wave = measure.Wave(time, {"i(vvdd)": [-1e-9, -1e-3, -1e-9, -1e-9]})
    assert measure.delivered(wave, "i(vvdd)", 0, 3 * NS) == pytest.approx((1e-3 - 1e-9) * 1 * NS, rel=1e-9)
    assert measure.delivered(wave, "i(vvdd)", 0.5 * NS, 1 * NS) == pytest.approx(0.5 * NS * (0.5e-3 + 1e-3) / 2 - 0.5 * NS * 1e-3, rel=1e-5)


def test_window_outside_the_wave_fails():
    wave = measure.Wave([0, 1 * NS], {"i(vvdd)": [0, 0]})
    with pytest.raises(CharError, match="outside"):
        measure.delivered(wave, "i(vvdd)", 0, 2 * NS)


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
    first, second = ("A", measure.Edge(0.1, 0.3)), ("!A", measure.Edge(0.1, 0.2))
    assert measure.slowest([first, second]) == first


def test_slowest_side_state_rejects_nan_and_nothing():
    with pytest.raises(CharError, match="not finite"):
        measure.slowest([("A", measure.Edge(0.1, 0.1)), ("!A", measure.Edge(math.nan, 0.1))])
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

RULES = setup.read_setup(ROOT / "rules" / "char.toml")


def test_load_index_and_rounding():
    assert setup.reference_load(RULES, 0.00286745) == 0.0115
    assert setup.load_index(RULES, 0.0115, 0.0643) == (0.001, 0.0058, 0.0115, 0.0177, 0.0272, 0.0418, 0.0643)
    assert setup.floor_load(0.061499) == 0.0614 and setup.round_load(0.00575) == 0.0058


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


# Capacitance, currents and Liberty numbers

def half(rising, charge):
    return runs.Half(rising, None, None, None, 0.0, charge)


def test_pin_capacitance_from_charge():
    assert flow.capacitance([half(True, 3.6e-15), half(False, -3.0e-15)], 1.2, "pin") == pytest.approx((3e-3, 2.5e-3))
    with pytest.raises(CharError, match="positive"):
        flow.capacitance([half(True, 3.6e-15), half(False, 3.0e-15)], 1.2, "pin")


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
