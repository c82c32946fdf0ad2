"""cotter/hold without the simulator: edge and neighbour picks, the limit, and the checks that cannot run."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter import hold  # noqa: E402
from cotter.char import flow  # noqa: E402
from cotter.char.errors import CharError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "hold"
CELL = "dml_dlyhold"
KITS = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")


def figures(name, rise, fall, rise_energy=0.010, fall_energy=0.014):
    return hold.Figures(name, 10.0, {"rise": rise, "fall": fall}, {"rise": rise_energy, "fall": fall_energy})


# Edge and neighbour

def test_faster_edge_is_rise_when_rise_is_smaller():
    found = figures(CELL, 0.20, 0.30)
    assert found.faster() == ("rise", 0.20)
    assert found.slower() == ("fall", 0.30)


def test_faster_edge_is_fall_when_fall_is_smaller():
    found = figures(CELL, 0.30, 0.20)
    assert found.faster() == ("fall", 0.20)
    assert found.slower() == ("rise", 0.30)


def test_mean_energy_of_both_edges():
    assert figures(CELL, 0.2, 0.3, 0.010, 0.016).mean_energy() == pytest.approx(0.013)


# Our cell's faster edge is 0.20 ns. near's faster edge is 0.21 ns, but its mean of 0.355 ns lies
# far off; even's edges are both 0.26 ns, so its mean lies nearest ours (0.25 ns) and a pick on
# the mean takes it.
NEIGHBOURS = [figures("near", 0.21, 0.50), figures("even", 0.26, 0.26)]


@pytest.mark.parametrize("order", [1, -1], ids=["given_order", "reversed"])
def test_nearest_on_the_faster_edge_in_both_orders(order):
    cell = figures(CELL, 0.20, 0.30)
    assert hold.nearest(cell, NEIGHBOURS[::order]).name == "near"
    mirrored = figures(CELL, 0.30, 0.20)
    swapped = [figures(kit.name, kit.delay["fall"], kit.delay["rise"]) for kit in NEIGHBOURS]
    assert hold.nearest(mirrored, swapped[::order]).name == "near"


def test_nearest_without_neighbours_fails():
    with pytest.raises(hold.HoldError, match="no kit cell"):
        hold.nearest(figures(CELL, 0.2, 0.3), [])


# Limit

@pytest.fixture(scope="module")
def limit():
    found = hold.read_limit(ROOT / "rules" / "hold.toml")
    assert (found.corner, found.below_pct) == ("tt", 10)
    return found


NEIGHBOUR_NS = 0.2316


@pytest.mark.parametrize("delay, passed, says", [
    (NEIGHBOUR_NS * 1.001, False, "slower than its neighbour"),
    (NEIGHBOUR_NS, True, "within 10 %"),
    (NEIGHBOUR_NS * 0.899, False, "more than 10 % faster"),
    (NEIGHBOUR_NS * 0.901, True, "within 10 %"),
], ids=["just_above", "exactly_at", "just_past_10_pct_below", "just_inside_10_pct_below"])
def test_faster_edge_against_the_neighbour(limit, delay, passed, says):
    verdict, why = hold.judge(delay, NEIGHBOUR_NS, limit.below_pct)
    assert verdict is passed
    assert says in why


# Figures from cotter/char's tables

def result(tables):
    return flow.Result(tables, {}, {}, {})


def arc(rise, fall, rise_power, fall_power):
    return {edge: {"delay": [[delay]], "slew": [[0.1]], "power": [[power]], "state": [["1"]]}
            for edge, delay, power in (("rise", rise, rise_power), ("fall", fall, fall_power))}


def test_figures_take_each_edge_from_its_own_table():
    cell = type("Cell", (), {"name": CELL, "area": 12.5})()
    found = hold.figures(cell, result({"A": arc(0.23, 0.21, 0.0015, 0.0023)}))
    assert found.delay == {"rise": 0.23, "fall": 0.21}
    assert found.energy == {"rise": 0.0015, "fall": 0.0023}
    assert found.faster() == ("fall", 0.21)
    assert found.area == 12.5


def test_figures_of_a_cell_with_two_arcs_fail():
    cell = type("Cell", (), {"name": CELL, "area": 12.5})()
    with pytest.raises(hold.HoldError, match="2 inputs"):
        hold.figures(cell, result({"A": arc(0.2, 0.2, 0, 0), "B": arc(0.2, 0.2, 0, 0)}))


# The row along the load index

@pytest.mark.parametrize("ours, theirs, inside", [((0.30, 0.2085), 0.2316, True), ((0.30, 0.2084), 0.2316, False),
                                                 ((0.2317, 0.30), (0.2316), False), ((0.2316, 0.30), 0.2316, True)])
def test_each_point_of_the_row_is_judged_on_its_faster_edges(ours, theirs, inside):
    row = hold.load_row([figures(CELL, *ours)], [figures("kit", theirs, 0.40)], [0.0115], 10)
    assert row[0]["inside"] is inside
    assert row[0]["faster"]["delay_ns"] == min(ours) and row[0]["kit_faster"] == {"edge": "rise", "delay_ns": theirs}


def test_the_row_names_the_faster_edge_at_each_load_in_both_orders():
    row = hold.load_row([figures(CELL, 0.12, 0.15), figures(CELL, 0.25, 0.22)],
                        [figures("kit", 0.20, 0.21), figures("kit", 0.26, 0.23)], [0.001, 0.0115], 10)
    assert [point["faster"]["edge"] for point in row] == ["rise", "fall"]
    assert [point["kit_faster"]["edge"] for point in row] == ["rise", "fall"]
    assert [point["load_pf"] for point in row] == [0.001, 0.0115]


def test_a_row_of_the_wrong_length_fails():
    with pytest.raises(hold.HoldError, match="2 and 1 points for 2 loads"):
        hold.load_row([figures(CELL, 0.2, 0.2)] * 2, [figures("kit", 0.2, 0.2)], [0.001, 0.0115], 10)


# The command line, with the simulator replaced

@pytest.fixture
def tree(tmp_path):
    """Netlists with only their ports and a LEF for our cell, and the command line that reads them."""
    (tmp_path / "kit").mkdir()
    (tmp_path / f"{CELL}.spice").write_text(f".subckt {CELL} X A CLK VDD VSS\n.ends {CELL}\n")
    for name in KITS:
        (tmp_path / "kit" / f"{name}.spice").write_text(f".subckt {name} X A VDD VSS\n.ends {name}\n")
    (tmp_path / f"{CELL}.lef").write_text(f"MACRO {CELL}\n  SIZE 2.88 BY 3.78 ;\nEND {CELL}\n")
    write_liberty(tmp_path / "dml_typ_1p20V_25C.lib", "0.0725")
    return tmp_path, ["--lib", str(tmp_path / "{library}.lib"), "--cell", CELL, "--out", str(tmp_path / "out" / f"{CELL}.json"), "--work", str(tmp_path / "run"),
                      "--jobs", "1", "--netlist", str(tmp_path / "{cell}.spice"), "--kit-netlist", str(tmp_path / "kit" / "{cell}.spice"),
                      "--lef", str(tmp_path / "{cell}.lef"), "--describe", str(ROOT / "rules" / "dml_cells.toml"),
                      "--kit-describe", str(ROOT / "rules" / "kit_delay_cells.toml"), "--hold-rules", str(ROOT / "rules" / "hold.toml"),
                      "--rules", str(ROOT / "rules" / "char.toml"), "--limits", str(ROOT / "signoff" / "dml.limits.toml")]


def write_liberty(path, max_capacitance):
    path.write_text(f"library (dml_typ_1p20V_25C) {{ capacitive_load_unit (1, pf); cell ({CELL}) {{ "
                    f"pin (X) {{ direction : output; max_capacitance : {max_capacitance}; }} }} }}\n")


def replaced(monkeypatch, delays, asked=None):
    """Puts figures in place of the runs, one (rise, fall) pair by cell."""
    def measure(cells, corner, setup, slew, load, work, jobs):
        if asked is not None:
            asked.update(cells=[cell.name for cell in cells], corner=corner.name, slew=slew, load=load)
        return [figures(cell.name, *delays[cell.name]) for cell in cells]
    def measure_row(cells, corner, setup, slew, loads, work, jobs):
        if asked is not None:
            asked.update(row=[cell.name for cell in cells], row_loads=list(loads))
        return {cell.name: [figures(cell.name, *delays[cell.name]) for _ in loads] for cell in cells}

    monkeypatch.setattr(hold, "measure", measure)
    monkeypatch.setattr(hold, "measure_row", measure_row)
    monkeypatch.setattr(hold.spice, "version", lambda: "ngspice-test")


KIT_DELAYS = {"sg13g2_dlygate4sd1_1": (0.1781, 0.1958), "sg13g2_dlygate4sd2_1": (0.2316, 0.2550),
              "sg13g2_dlygate4sd3_1": (0.4209, 0.4378)}


@pytest.mark.parametrize("delays, status, verdict", [((0.2400, 0.2200), 0, "pass"), ((0.2400, 0.2050), 1, "fail")],
                         ids=["inside", "too_fast"])
def test_verdict_reaches_the_report_and_the_exit_status(tree, monkeypatch, capsys, delays, status, verdict):
    folder, argv = tree
    asked = {}
    replaced(monkeypatch, KIT_DELAYS | {CELL: delays}, asked)
    assert hold.main(argv) == status
    assert asked == {"cells": [CELL, *KITS], "corner": "tt", "slew": 0.0966, "load": 0.0115,
                     "row": [CELL, "sg13g2_dlygate4sd2_1"], "row_loads": [0.001, 0.0058, 0.0115, 0.0182, 0.0289, 0.0458, 0.0725]}
    found = json.loads((folder / "out" / f"{CELL}.json").read_text())
    assert found["generated_by"] == "cotter/hold"
    assert found["verdict"] == verdict and found["nearest"] == "sg13g2_dlygate4sd2_1"
    assert found["limit"]["below_pct"] == 10 and found["limit"]["reason"]
    assert found["reference"] == {"slew_ns": 0.0966, "load_pf": 0.0115}
    ours = found["cells"][CELL]
    assert ours["faster"] == {"edge": "fall", "delay_ns": delays[1]}
    assert ours["slower"] == {"edge": "rise", "delay_ns": delays[0]}
    assert ours["internal_energy_pj"] == {"rise": 0.010, "fall": 0.014, "mean": 0.012}
    assert ours["area_um2"] == 10.0
    assert found["cells"]["sg13g2_dlygate4sd3_1"]["faster"] == {"edge": "rise", "delay_ns": 0.4209}
    assert f"{CELL}: {verdict}" in capsys.readouterr().out


def cannot_run(argv, capsys, *words):
    """The check stops with status 2, names the cause and leaves no report."""
    out = Path(argv[argv.index("--out") + 1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text('{"verdict": "pass"}\n')
    assert hold.main(argv) == 2
    message = capsys.readouterr().err
    assert all(word in message for word in words), message
    assert not out.exists()


def option(argv, name, value):
    at = argv.index(name)
    return argv[:at + 1] + [value] + argv[at + 2:]


def test_missing_netlist_fails(tree, monkeypatch, capsys):
    folder, argv = tree
    replaced(monkeypatch, KIT_DELAYS | {CELL: (0.24, 0.22)})
    (folder / "kit" / "sg13g2_dlygate4sd3_1.spice").unlink()
    cannot_run(argv, capsys, "sg13g2_dlygate4sd3_1.spice", "no such netlist")


def test_missing_cell_description_fails(tree, monkeypatch, capsys):
    _, argv = tree
    replaced(monkeypatch, KIT_DELAYS | {CELL: (0.24, 0.22)})
    cannot_run(option(argv, "--describe", str(CASES / "no_cell.toml")), capsys, "no_cell.toml", f"no table [{CELL}]")


def test_missing_limit_fails(tree, monkeypatch, capsys):
    _, argv = tree
    replaced(monkeypatch, KIT_DELAYS | {CELL: (0.24, 0.22)})
    cannot_run(option(argv, "--hold-rules", str(CASES / "no_below.toml")), capsys, "no_below.toml", "below_pct")


def test_garbled_rules_file_fails(tree, monkeypatch, capsys):
    _, argv = tree
    replaced(monkeypatch, KIT_DELAYS | {CELL: (0.24, 0.22)})
    cannot_run(option(argv, "--hold-rules", str(CASES / "garbled.toml")), capsys, "garbled.toml", "cannot parse")


def test_empty_neighbour_list_fails(tree, monkeypatch, capsys):
    _, argv = tree
    replaced(monkeypatch, KIT_DELAYS | {CELL: (0.24, 0.22)})
    cannot_run(option(argv, "--describe", str(CASES / "no_neighbour.toml")), capsys, "kit_neighbour")


def test_missing_pdk_root_fails(tree, monkeypatch, capsys):
    _, argv = tree
    replaced(monkeypatch, KIT_DELAYS | {CELL: (0.24, 0.22)})
    monkeypatch.delenv("PDK_ROOT", raising=False)
    cannot_run(argv, capsys, "PDK_ROOT is not set")


def test_failed_run_fails(tree, monkeypatch, capsys):
    _, argv = tree
    replaced(monkeypatch, {})

    def broken(*_):
        raise CharError("ngspice failed (error on line 3), see run/run.log")
    monkeypatch.setattr(hold, "measure", broken)
    cannot_run(argv, capsys, CELL, "ngspice failed")


@pytest.mark.parametrize("largest, fails", [("0.0115", False), ("0.01149", True)])
def test_a_load_just_past_max_capacitance_is_refused(tmp_path, largest, fails):
    cell = type("Cell", (), {"name": CELL, "output": "X"})()
    write_liberty(tmp_path / "dml.lib", largest)
    if fails:
        with pytest.raises(hold.HoldError, match="load of 0.0115 pF lies past its max_capacitance of 0.01149 pF"):
            hold.check_drive([cell], 0.0115, {CELL: tmp_path / "dml.lib"})
    else:
        assert hold.check_drive([cell], 0.0115, {CELL: tmp_path / "dml.lib"}) == {CELL: 0.0115}


def test_reference_load_past_the_cell_s_max_capacitance_stops_the_command(tree, monkeypatch, capsys):
    folder, argv = tree
    replaced(monkeypatch, KIT_DELAYS | {CELL: (0.2400, 0.2200)})
    write_liberty(folder / "dml_typ_1p20V_25C.lib", "0.01149")
    cannot_run(argv, capsys, CELL, "load of 0.0115 pF lies past its max_capacitance of 0.01149 pF")


def test_missing_liberty_fails(tree, monkeypatch, capsys):
    folder, argv = tree
    replaced(monkeypatch, KIT_DELAYS | {CELL: (0.2400, 0.2200)})
    (folder / "dml_typ_1p20V_25C.lib").unlink()
    cannot_run(argv, capsys, "dml_typ_1p20V_25C.lib", "not found")
