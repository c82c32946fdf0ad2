"""Tests of cotter/datasheet on made-up inputs: the gate description, the select states of dml_pdly2 and the
widths beside it; no simulator is needed."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter import datasheet  # noqa: E402
from cotter.char import setup as char_setup  # noqa: E402
from cotter.char.errors import CharError  # noqa: E402

CORNERS = [char_setup.Corner("tt", "tt", 1.2, 25.0), char_setup.Corner("ss", "ss", 1.08, 125.0)]
LIBS = {"tt": "dml_typ_1p20V_25C.lib", "ss": "dml_slow_1p08V_125C.lib"}
SELECT = ["S1", "S0"]
STATES = ["00", "01", "10", "11"]
WHEN = {"00": "!S1&!S0", "01": "!S1&S0", "10": "S1&!S0", "11": "S1&S0"}
PDLY2 = {"output": "X", "inputs": ["A", "S0", "S1"], "function": "A", "mode_pin": "CLK", "level": 1, "when": SELECT,
         "gates": {"type_a_footless": 4, "type_b_headless": 4, "type_a_footed": 1}}


# the gate description

@pytest.mark.parametrize("gates, says", [
    ({"type_a_footed": 1}, "is a Type-A footed DML gate"),
    ({"type_b_headless": 1, "type_a_footless": 0}, "is a Type-B headless DML gate"),
    ({"type_a_footless": 2, "type_b_headless": 2}, "holds two Type-A footless and two Type-B headless DML gates"),
    ({"type_a_footless": 1, "type_b_headless": 1}, "holds one Type-A footless and one Type-B headless DML gates"),
    ({"type_a_footless": 4, "type_b_headless": 4, "type_a_footed": 1},
     "holds four Type-A footless, four Type-B headless and one Type-A footed DML gates"),
    ({"type_a_footless": 3}, "holds three Type-A footless DML gates")])
def test_describe_a_single_gate_and_a_cell_of_several(gates, says):
    assert datasheet.describe("cell", {"gates": gates}) == says


@pytest.mark.parametrize("gates", [{}, {"type_a_footless": 0}, {"static": 2}])
def test_describe_without_dml_gates_fails(gates):
    with pytest.raises(datasheet.DatasheetError, match="cell: its description gives no DML gates"):
        datasheet.describe("cell", {"gates": gates})


# arcs with a when

def arc(rise):
    return {"cell_rise": rise, "cell_fall": rise / 3, "rise_transition": 0.1, "fall_transition": 0.05}


def arcs(order=STATES, when=WHEN):
    return {("A", "X", when[state]): arc(0.9 + 0.3 * STATES.index(state)) for state in order}


@pytest.mark.parametrize("order", [STATES, list(reversed(STATES)), ["10", "00", "11", "01"]])
def test_arcs_come_in_the_order_of_the_select_states_whatever_the_liberty_order(order):
    found = datasheet.arcs_by_state("dml_pdly2", arcs(order), SELECT, "lib/a.lib")
    assert [datasheet.state_bits(key[2]) for key, _ in found] == STATES
    assert [value["cell_rise"] for _, value in found] == pytest.approx([0.9, 1.2, 1.5, 1.8])


def test_arcs_read_a_when_in_another_spelling():
    when = {"00": "!(S1 | S0)", "01": "S0 & !S1", "10": "!S0 * S1", "11": "(S1&S0)"}
    found = datasheet.arcs_by_state("dml_pdly2", arcs(when=when), SELECT, "lib/a.lib")
    assert [datasheet.state_bits(key[2]) for key, _ in found] == STATES


@pytest.mark.parametrize("change, says", [
    (lambda found: found.pop(("A", "X", "S1&S0")), r"lib/a.lib: dml_pdly2 has no arc A to X in state 11 of S1 S0"),
    (lambda found: found.update({("A", "X", "S1"): arc(2.0)}), r"when 'S1' holds in 2 select states, one expected"),
    (lambda found: found.update({("A", "X", "S1 && S0"): arc(2.0)}), r"lib/a.lib: dml_pdly2 arc A to X: when 'S1 && S0'"),
    (lambda found: found.update({("A", "X", "S0&S1"): arc(2.0)}), r"two arcs A to X in state 11"),
    (lambda found: found.update({("A", "X"): arc(2.0)}), r"arc A to X has no when")])
def test_missing_or_garbled_when_arcs_fail_naming_the_liberty(change, says):
    found = arcs()
    change(found)
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.arcs_by_state("dml_pdly2", found, SELECT, "lib/a.lib")


def liberty(when_arcs):
    from liberty.parser import parse_liberty

    table = 'values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");'
    groups = "".join(f'timing () {{ related_pin : "A"; when : "{when}"; cell_rise (t) {{ {table} }} cell_fall (t) {{ {table} }} '
                     f'rise_transition (t) {{ {table} }} fall_transition (t) {{ {table} }} }}' for when in when_arcs)
    return parse_liberty(f'library (x) {{ cell (dml_pdly2) {{ cell_leakage_power : 900; pin (A) {{ direction : input; '
                         f'capacitance : 0.0025; }} pin (X) {{ direction : output; max_capacitance : 0.1; {groups} }} }} }}')


def test_static_figures_key_each_arc_by_its_when():
    found = datasheet.static_figures(liberty(["!S1&!S0", "S1&S0"]), "dml_pdly2", (1, 2), "a.lib")
    assert set(found["arcs"]) == {("A", "X", "!S1&!S0"), ("A", "X", "S1&S0")}
    assert found["arcs"]["A", "X", "S1&S0"]["cell_rise"] == pytest.approx(0.6)


def test_static_figures_with_one_when_twice_fail():
    with pytest.raises(datasheet.DatasheetError, match="a.lib: dml_pdly2 pin X from A when S1&S0: more than one"):
        datasheet.static_figures(liberty(["S1&S0", "S1&S0"]), "dml_pdly2", (1, 2), "a.lib")


# the page of a cell with select pins

def figures(evaluate):
    energy = {"supply": 100e-15, "mode": 8e-15, "input": 3e-15}
    return {"evaluate": evaluate, "precharge": 300e-12, "precharge_node": "v(X)", "held": 1.2, "current": 9e-9,
            "energy": {"switched": energy, "held": dict(energy, supply=6e-15, input=0.0)}, "run": "run/cycle"}


def levels(state):
    return dict(zip(SELECT, (int(bit) for bit in state)))


def transition(start, pin, latest, undisturbed=True, worst=1.2):
    end = list(start)
    end[SELECT.index(pin)] = "1" if start[SELECT.index(pin)] == "0" else "0"
    return {"pin": pin, "from_levels": levels(start), "to_levels": levels("".join(end)), "latest": latest,
            "undisturbed": undisturbed, "worst": worst, "level": 1, "runs": 2, "run": "run/select",
            "confirm_evaluate": 380e-12, "expected_evaluate": 381e-12, "confirm_run": "run/confirm"}


def pdly2_data(latest_tt=(0.05,) * 8, undisturbed=True, held_at="tt"):
    data = {"cell": "dml_pdly2", "simulator": "ngspice-45", "load_pf": 0.0115, "slew_ns": 0.0966, "period_ns": 10,
            "footed": False, "input_gate": "type_b_headless", "input_level": 1, "rail_pct": 10, "settle_ns": 0.5,
            "leakage_factor": 10, "launch_ns": 0.5, "fight_pct": 10, "hold_ns": 200,
            "search": {"from_ns": -0.5, "steps": 8, "resolution_ns": 1 / 256},
            "select": {"pins": SELECT, "from_ns": -0.5, "to_ns": 0.05, "steps": 4, "resolution_ns": 0.55 / 16,
                       "confirm_pct": 3, "late_ns": 1.0, "late_corner": "tt"}, "corners": {}}
    for corner in CORNERS:
        changes = [(state, pin) for state in STATES for pin in SELECT]
        latest = latest_tt if corner.name == "tt" else (0.05,) * 8
        entries = [transition(state, pin, at, undisturbed and at == 0.05) for (state, pin), at in zip(changes, latest)]
        binding = min(range(len(entries)), key=lambda index: entries[index]["latest"])
        settled = {"phase_end_current": 11e-9, "limit": 7.8e-9, "held": corner.name == held_at}
        if settled["held"]:
            settled |= {"hold_current": 1.2e-9, "hold_levels": levels("11"), "hold_run": "run/hold"}
        window = {"transitions": entries, "binding": binding, "latest_ns": entries[binding]["latest"]}
        if corner.name == "tt":
            window["late"] = dict(transition("00", "S1", 0.05), at_ns=1.0, worst=1.19, end_level=1.2, passed=True, recovered=True,
                                  run="run/late")
        data["corners"][corner.name] = {
            "vdd": corner.vdd, "settled": settled, "select_window": window,
            "states": {f"S1S0_{state}": {"levels": levels(state), "inputs": {"A": figures((275 + 35 * number) * 1e-12)}}
                       for number, state in reversed(list(enumerate(STATES)))},
            "requirement": {"pin": "A", "levels": levels("11"), "requirement": 0.0195, "requirement_run": "run/launch",
                            "launch_evaluate": 377e-12, "requirement_evaluate": 386e-12}}
    return data


def statics():
    pins = {"A": ("input", 0.0025), "S0": ("input", 0.0031), "S1": ("input", 0.0029), "CLK": ("input", 0.0071),
            "X": ("output", None)}
    return {corner.name: {"pins": pins, "arcs": arcs(list(reversed(STATES))), "leakage": 900.0, "max_capacitance": 0.1}
            for corner in CORNERS}


BESIDE = [("dml_dly4", 2, 10.56), ("sg13g2_mux4_1", 1, 10.08)]


def text_of(data, size=(20.16, 3.78), beside=BESIDE):
    return " ".join(datasheet.page("dml_pdly2", PDLY2, data, statics(), CORNERS, size, LIBS, None, beside).split())


def test_page_gives_each_select_state_its_own_rows():
    text = text_of(pdly2_data())
    for state, rise in zip(STATES, ("900.0", "1200.0", "1500.0", "1800.0")):
        assert f"- tt - A to X, S1 S0 = {state} - {rise} -" in text
    for number, state in enumerate(STATES):
        assert f"- tt - {state} - A - {275 + 35 * number:.1f} - 300.0 (X) - 1.200 - 9000.0 - run/cycle" in text
        assert f"- ss - {state} - A - switching - 100.00 - 8.00 - 3.00 - 111.00" in text
    assert "- S0 - select input, bit 0 of the state, held through evaluation - 3.10 - 3.10" in text
    assert "- S1 - select input, bit 1 of the state, held through evaluation - 2.90 - 2.90" in text
    assert "with A high, which is the level an opposite-type stage gives while it precharges, and S1 and S0 held" in text


def test_page_gives_the_requirement_searched_in_one_state():
    text = text_of(pdly2_data())
    assert "While CLK is low, A must be high" in text
    assert "- tt - A - +19.5 - run/launch" in text and "S1 S0 = 11." in text


def test_page_gives_the_settled_current_of_the_footed_stage_at_each_corner():
    text = text_of(pdly2_data())
    assert "The output stage is footed. Its foot node floats" in text
    assert ("At tt the largest, 11.00 nA, lies above the limit of 7.80 nA, so a precharge held 200 ns after an "
            "evaluation, with the input at rest, in state 11, decides: 1.20 nA at its end (run run/hold).") in text
    assert "At ss the largest, 11.00 nA, lies within the limit of 7.80 nA." in text


def test_page_states_an_undisturbed_window_as_ending_at_the_bracket():
    text = text_of(pdly2_data())
    assert "- tt - S0, 00 to 01 - +50.0 - no - 1.200 - 380.0 - 381.0 - run/select, run/confirm" in text
    assert "No change disturbed X at any corner, so the window given here ends at the search's bracket" in text
    assert "S1 and S0 may change at any time while CLK is low and until 50 ps after CLK's 50 % point, and must then hold until CLK falls" in text
    assert ("S1, 00 to 10 with its 50 % point 1000 ps after CLK's at tt, with A held high and the run followed to the "
            "end of the evaluation. X's lowest level is 1.190 V, so it never leaves the band of 10 % of VDD, and it is "
            "at 1.200 V when CLK falls (run run/late).") in text


@pytest.mark.parametrize("late, says", [
    ({"passed": False, "recovered": True, "worst": 0.9, "end_level": 1.19},
     "X falls to 0.900 V and is back within 10 % of VDD by the time CLK falls, at 1.190 V (run run/late)."),
    ({"passed": False, "recovered": False, "worst": 0.2, "end_level": 0.3},
     "X falls to 0.200 V and is still at 0.300 V when CLK falls, outside 10 % of VDD, so that evaluation is lost (run")])
def test_page_tells_how_x_fares_after_a_late_change(late, says):
    data = pdly2_data()
    data["corners"]["tt"]["select_window"]["late"] |= late
    assert says in text_of(data)


@pytest.mark.parametrize("latest, says", [
    ((0.05, -0.1, 0.05, -0.2, 0.05, 0.05, 0.05, 0.05), "The binding change is S0, 01 to 00 at tt. S1 and S0 must be stable from 200 ps before"),
    ((0.05, -0.2, 0.05, -0.1, 0.05, 0.05, 0.05, 0.05), "The binding change is S0, 00 to 01 at tt. S1 and S0 must be stable from 200 ps before"),
    ((0.05, 0.02, 0.05, 0.05, 0.05, 0.05, 0.05, 0.05), "S1 and S0 may change at any time while CLK is low and until 20 ps after")])
def test_page_states_a_measured_window_from_the_binding_change(latest, says):
    text = text_of(pdly2_data(latest, undisturbed=False))
    assert says in text
    assert "ends at the search's bracket" not in text


def test_page_sets_the_width_beside_the_cells_it_replaces():
    text = text_of(pdly2_data())
    assert "dml_pdly2 takes the place of two dml_dly4 and one sg13g2_mux4_1 side by side." in text
    assert "* - dml_dly4 - 2 - 10.56 - 21.12 * - sg13g2_mux4_1 - 1 - 10.08 - 10.08 * - dml_pdly2 - 1 - 20.16 - 20.16" in text
    assert "dml_pdly2 is 65 % of their width, so it is narrower than" in text
    assert "so it is not narrower than" in text_of(pdly2_data(), size=(31.68, 3.78))


@pytest.mark.parametrize("change, says", [
    (lambda data: data["corners"]["ss"]["states"].pop("S1S0_01"), "do not hold all 4 states of S1 S0"),
    (lambda data: data["corners"]["tt"]["states"]["S1S0_10"]["inputs"].pop("A"), "no dynamic-mode figures of input A at tt in state 10"),
    (lambda data: data["select"].update(pins=["S0", "S1"]), r"selects with \['S1', 'S0'\], but the dynamic-mode runs held \['S0', 'S1'\]"),
    (lambda data: data.pop("input_gate"), "mixed"),
    (lambda data: data["corners"]["ss"].pop("settled"), "no settled precharge current at ss"),
    (lambda data: data["corners"]["ss"].pop("requirement"), "no input requirement at ss"),
    (lambda data: data["corners"]["tt"]["select_window"]["transitions"].pop(), "7 select changes at tt, 8 expected"),
    (lambda data: data["corners"]["tt"]["select_window"].pop("late"), "0 runs of a late select change, one expected")])
def test_page_of_short_select_figures_fails(change, says):
    data = pdly2_data()
    change(data)
    with pytest.raises((datasheet.DatasheetError, CharError), match=says):
        text_of(data)


# widths from the LEF files

def lef(path, name, width):
    path.write_text(f"VERSION 5.8 ;\nMACRO other\n  SIZE 1.00 BY 3.78 ;\nEND other\nMACRO {name}\n  CLASS CORE ;\n"
                    f"  SIZE {width} BY 3.78 ;\nEND {name}\nEND LIBRARY\n")
    return path


def test_widths_come_from_our_lef_and_the_kit_s(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    kit = tmp_path / "kit" / datasheet.KIT_LEF
    kit.parent.mkdir(parents=True)
    lef(kit, "sg13g2_mux4_1", "10.08")
    lef(tmp_path / "dml_dly4.lef", "dml_dly4", "10.56")
    args = datasheet_main_args(tmp_path)
    assert datasheet.lef_of("sg13g2_mux4_1", args) == str(kit)
    assert datasheet.lef_of("dml_dly4", args) == str(tmp_path / "dml_dly4.lef")
    assert datasheet.lef_size(kit, "sg13g2_mux4_1") == (10.08, 3.78)


def test_kit_lef_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(datasheet.DatasheetError, match="PDK_ROOT is not set"):
        datasheet.lef_of("sg13g2_mux4_1", datasheet_main_args(tmp_path))


def test_lef_without_the_macro_s_size_fails(tmp_path):
    path = tmp_path / "a.lef"
    path.write_text("MACRO sg13g2_mux4_1\n  CLASS CORE ;\nEND sg13g2_mux4_1\nMACRO next\n  SIZE 1 BY 3.78 ;\nEND next\n")
    with pytest.raises(datasheet.DatasheetError, match=f"{path}: no SIZE of MACRO sg13g2_mux4_1"):
        datasheet.lef_size(path, "sg13g2_mux4_1")


def datasheet_main_args(tmp_path):
    class Args:
        beside_lef = str(tmp_path / "{cell}.lef")
        kit_lef = None
    return Args()


def test_datasheet_of_pdly2_through_its_command_line(tmp_path, monkeypatch, capsys):
    """The whole page from files: a Liberty with four when arcs, our LEF, a stand-in kit LEF and the runs' JSON."""
    monkeypatch.chdir(ROOT)
    describe = tmp_path / "cells.toml"
    describe.write_text('[dml_pdly2]\noutput = "X"\ninputs = ["A", "S0", "S1"]\nfunction = "A"\nmode_pin = "CLK"\n'
                        'level = 1\nwhen = ["S1", "S0"]\ngates = { type_a_footless = 4, type_b_headless = 4, type_a_footed = 1 }\n')
    (tmp_path / "dml_pdly2.json").write_text(json.dumps(pdly2_data()))
    table = ", ".join(['"' + ", ".join(["0.3"] * 7) + '"'] * 7)
    timing = "".join(f'timing () {{ related_pin : "A"; when : "{when}"; cell_rise (t) {{ values ({table}); }} '
                     f'cell_fall (t) {{ values ({table}); }} rise_transition (t) {{ values ({table}); }} '
                     f'fall_transition (t) {{ values ({table}); }} }}' for when in WHEN.values())
    pins = "".join(f"pin ({pin}) {{ direction : input; capacitance : 0.003; }}" for pin in ("A", "S0", "S1", "CLK"))
    for name in ("dml_typ_1p20V_25C", "dml_slow_1p08V_125C"):
        (tmp_path / f"{name}.lib").write_text(f'library ({name}) {{ cell (dml_pdly2) {{ cell_leakage_power : 900; {pins} '
                                              f'pin (X) {{ direction : output; max_capacitance : 0.1; {timing} }} }} }}')
    lef(tmp_path / "dml_pdly2.lef", "dml_pdly2", "20.16")
    lef(tmp_path / "dml_dly4.lef", "dml_dly4", "10.56")
    kit = lef(tmp_path / "kit.lef", "sg13g2_mux4_1", "10.08")
    out = tmp_path / "dml_pdly2.rst"
    assert datasheet.main(["--cell", "dml_pdly2", "--dynamic", str(tmp_path / "dml_pdly2.json"), "--out", str(out),
                           "--lib", str(tmp_path / "{library}.lib"), "--lef", str(tmp_path / "{cell}.lef"),
                           "--describe", str(describe), "--beside-lef", str(tmp_path / "{cell}.lef"),
                           "--kit-lef", str(kit)]) == 0, capsys.readouterr().err
    text = " ".join(out.read_text().split())
    assert "- tt - A to X, S1 S0 = 11 - 300.0 -" in text and "- sg13g2_mux4_1 - 1 - 10.08 - 10.08" in text
